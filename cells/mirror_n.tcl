# mirror_n reference cell

package require modmatch
modmatch::mirror mirror_n -device nfet_01v8 -w 1 -l 2 -wc 4 -lc 0.5 -m 1 -n 4 -ring 1
quit -noprompt
