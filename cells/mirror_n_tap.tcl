# mirror_n_tap reference cell

package require modmatch
modmatch::mirror mirror_n_tap -device nfet_01v8 -w 36 -l 2 -wc 36 -lc 0.5 -m 2 -n 4 -nf 2 -ring 1
quit -noprompt
