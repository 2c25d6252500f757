# steer_n1 reference cell: the steering cell of a single dac8 unit of 1 uA
#
# Switches of the kit's least width over a cascode of one unit width.

package require modmatch
modmatch::pair steer_n1 -device nfet_01v8 -w 0.42 -l 0.15 -nf 1 -style id -tail {w 1 l 0.5 nf 2} -current 1 -ring 1
quit -noprompt
