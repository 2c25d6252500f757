# array_n_lc550 reference cell

package require modmatch
modmatch::array array_n_lc550 -unit {w 5.1 l 2 nf 4 wc 5.1 lc 0.55 nfc 4} -rows 3 -cols 3 \
    -groups {1} -order sequential -dummy_ring 1 -ring 1 -current 1
quit -noprompt
