# steer_n16 reference cell: the steering cell of a unary dac8 group of 16 uA
#
# Switches of 2 um (0.125 um a LSB weight) over a cascode of 16 unit widths.

package require modmatch
modmatch::pair steer_n16 -device nfet_01v8 -w 2 -l 0.15 -nf 1 -style id -tail {w 16 l 0.5 nf 8} -current 16 -ring 1
quit -noprompt
