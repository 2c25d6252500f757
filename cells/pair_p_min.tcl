# pair_p_min reference cell

package require modmatch
modmatch::pair pair_p_min -device pfet_01v8 -w 0.42 -l 0.15 -nf 3 -style id -dummies 2 -ring 1
quit -noprompt
