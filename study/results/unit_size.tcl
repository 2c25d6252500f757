# Written by study/study.py size on 2026-12-21 from make unit, do not edit
# The dac8 unit source that the mismatch study chose: the admitted candidate of least matrix area
# that reaches the yield link's sigma(I)/I with the gradient (doc/study.md, Unit source). unit is
# the array generator's -unit, W the total over its fingers. x_window gives X's lower edge at each
# corner and its upper edge (high) at ss_hot, in V. x is X with the bias diode at each corner.
# diode is the bias diode as its pair draws it, halves in parallel, each of width w at length l.
set unit_size [dict create \
    unit {w 3.6 l 3.7 nf 2} \
    finger_w 1.8 \
    sigma_pct 1.7417 \
    target_pct 1.7425 \
    yield_pct 99.7 \
    x_window {tt 0.1545 ss_hot 0.1545 ff_cold 0.1600 high 0.4954} \
    diode {w 0.42 l 18 halves 2} \
    mirror {w 2 l 2} \
    x {tt 0.2861 ss_hot 0.3733 ff_cold 0.2236} \
    gm_i_ss_hot 13.7507 \
    confirm_pct 1.8349 \
    matrix_um {158.440 96.265} \
    array_um {181.520 110.165} \
]
