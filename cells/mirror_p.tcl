# mirror_p reference cell

package require modmatch
modmatch::mirror mirror_p -device pfet_01v8 -w 4 -l 2 -wc 8 -lc 0.5 -m 2 -n 3 -ring 1
quit -noprompt
