# array_n_bare reference cell

package require modmatch
modmatch::array array_n_bare -unit {w 1 l 2 nf 2} -rows 7 -cols 7 -cascode none \
    -groups {16 8 4 2 1} -reference 2 -order centroid -dummy_ring 1 -ring 1 -current 1
quit -noprompt
