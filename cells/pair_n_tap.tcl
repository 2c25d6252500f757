# pair_n_tap reference cell

package require modmatch
modmatch::pair pair_n_tap -device nfet_01v8 -w 1.5 -l 1.765 -nf 8 -style cc -dummies 3 -ring 1 -current 2000
quit -noprompt
