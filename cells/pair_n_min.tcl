# pair_n_min reference cell

package require modmatch
modmatch::pair pair_n_min -device nfet_01v8 -w 0.42 -l 0.15 -nf 2 -style cc -dummies 1 -ring 1
quit -noprompt
