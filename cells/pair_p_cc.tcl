# pair_p_cc reference cell

package require modmatch
modmatch::pair pair_p_cc -device pfet_01v8 -w 2 -l 1 -nf 4 -style cc -ring 1
quit -noprompt
