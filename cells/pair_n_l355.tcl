# pair_n_l355 reference cell

package require modmatch
modmatch::pair pair_n_l355 -device nfet_01v8 -w 0.74 -l 0.355 -nf 4 -style id -ring 1
quit -noprompt
