# pair_n_wide reference cell

package require modmatch
modmatch::pair pair_n_wide -device nfet_01v8 -w 10 -l 4 -nf 4 -style cc -dummies 2 -ring 1
quit -noprompt
