# pair_p_tap reference cell

package require modmatch
modmatch::pair pair_p_tap -device pfet_01v8 -w 4.055 -l 2.965 -nf 6 -style cc -dummies 3 -ring 1 -current 2000
quit -noprompt
