# Datasheet conditions of the reference cells
#
# The CACE datasheets in cace/ and the plain benches in benches/ are both written from
# this table, so a condition has one value. A value may be an ngspice expression of vdd.

namespace eval datasheet {
    variable cells {
        pair_n_id    {family pair conditions {vs 0}}
        pair_n_cc    {family pair conditions {vs 0}}
        pair_p_id    {family pair conditions {vs vdd}}
        pair_p_cc    {family pair conditions {vs vdd}}
        pair_n_min   {family pair conditions {vs 0}}
        pair_p_min   {family pair conditions {vs vdd}}
        pair_n_wide  {family pair conditions {vs 0}}
        pair_n_l355  {family pair conditions {vs 0}}
        pair_n_tap   {family pair conditions {vs 0}}
        pair_p_tap   {family pair conditions {vs vdd}}
        steer_n16    {family pair_tail conditions {count 16 iunit 1u vx 0.3 outn 1.2 lo 0.7 hi 1.6}}
        steer_n1     {family pair_tail conditions {count 1 iunit 1u vx 0.3 outn 1.2 lo 0.7 hi 1.6}}
        mirror_n     {family mirror conditions {iin 10u at 1.0 lo 0.7 hi 1.6 iexp 40u sign -1 rail 0 bias mirror_n_bias}}
        mirror_p     {family mirror conditions {iin -20u at vdd-0.8 lo 0.2 hi vdd-0.7 iexp 30u sign 1 rail vdd bias mirror_p_bias}}
        mirror_n_tap {family mirror conditions {iin 20u at 1.0 lo 0.7 hi 1.6 iexp 40u sign -1 rail 0 bias mirror_n_tap_bias}}
        array_n      {family array conditions {vd 1.0 vcas 1.2 iunit 1u count1 16 count2 8 count3 4 count4 2 count5 1 countref 2}
            segmentation {-binary {D1 D2 D3 D4 D5}}}
        array_n_lc550 {family array conditions {vd 1.0 vcas 1.2 iunit 1u count1 1 count2 0 count3 0 count4 0 count5 0 countref 0}
            segmentation {-binary D1}}
        array_n_bare {family array_bare conditions {vd 1.0 iunit 1u count1 16 count2 8 count3 4 count4 2 count5 1 countref 2}
            segmentation {-binary {D1 D2 D3 D4 D5}}}
    }

    # rows of the specification, with their limits, and the stretch rows
    variable limits {
        mirror_n {ratio_error_pct {max 1} compliance_pct {max 0.5}}
        mirror_p {ratio_error_pct {max 1} compliance_pct {max 0.5}}
        pair_n_cc {balance_pct {max 1}}
        pair_p_cc {balance_pct {max 1}}
        pair_n_id {balance_pct {max 1 stretch 1}}
        pair_p_id {balance_pct {max 1 stretch 1}}
    }
}
