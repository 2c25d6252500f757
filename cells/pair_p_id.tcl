# pair_p_id reference cell

package require modmatch
modmatch::pair pair_p_id -device pfet_01v8 -w 2 -l 1 -nf 4 -style id -ring 1
quit -noprompt
