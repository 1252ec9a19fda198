# Liberty entries below the characterizer's resolution

Entries of lib/liberty whose change by x1.05 the regeneration check cannot see: a
setup/hold or pulse-width entry within 20 floor brackets of zero (setup/hold 0.61 ps, pulse width 0.366 ps; one
bracket is what a sweep point classified the other way moves an entry by), or a 0.
Written by `bolide resolution`; 35 entries.

| corner | entry | kind | value |
|---|---|---|---|
| tt | cell(tspc_dff_1) / pin(D) / timing(related_pin=CLK, timing_type=hold_rising) / fall_constraint(CONSTRAINT_4x4) / values / row 0 / [1] | setup/hold | -0.00817871 |
| tt | cell(tspc_dff_1) / pin(D) / timing(related_pin=CLK, timing_type=hold_rising) / fall_constraint(CONSTRAINT_4x4) / values / row 1 / [2] | setup/hold | -0.00366211 |
| tt | cell(tspc_dff_1) / pin(D) / timing(related_pin=CLK, timing_type=setup_rising) / fall_constraint(CONSTRAINT_4x4) / values / row 0 / [1] | setup/hold | 0.00817871 |
| tt | cell(tspc_dff_1) / pin(D) / timing(related_pin=CLK, timing_type=setup_rising) / fall_constraint(CONSTRAINT_4x4) / values / row 1 / [2] | setup/hold | 0.00366211 |
| tt | cell(tspc_dff_1) / pin(CLK) / timing(related_pin=CLK, timing_type=min_pulse_width) / fall_constraint(mpw_CONSTRAINT_4x4) / values / row 0 / [1] | pulse width | 0 |
| tt | cell(tspc_dff_1) / pin(CLK) / timing(related_pin=CLK, timing_type=min_pulse_width) / fall_constraint(mpw_CONSTRAINT_4x4) / values / row 0 / [2] | pulse width | 0 |
| tt | cell(tspc_dff_1) / pin(CLK) / timing(related_pin=CLK, timing_type=min_pulse_width) / fall_constraint(mpw_CONSTRAINT_4x4) / values / row 0 / [3] | pulse width | 0 |
| tt | cell(tspc_div2_1) / pin(CLK) / timing(related_pin=CLK, timing_type=min_pulse_width) / fall_constraint(mpw_CONSTRAINT_4x4) / values / row 0 / [2] | pulse width | 0 |
| tt | cell(tspc_div2_1) / pin(CLK) / timing(related_pin=CLK, timing_type=min_pulse_width) / fall_constraint(mpw_CONSTRAINT_4x4) / values / row 0 / [3] | pulse width | 0 |
| tt | cell(tspc_div2r_1) / pin(CLK) / timing(related_pin=CLK, timing_type=min_pulse_width) / fall_constraint(mpw_CONSTRAINT_4x4) / values / row 0 / [2] | pulse width | 0 |
| tt | cell(tspc_div2r_1) / pin(CLK) / timing(related_pin=CLK, timing_type=min_pulse_width) / fall_constraint(mpw_CONSTRAINT_4x4) / values / row 0 / [3] | pulse width | 0 |
| tt | cell(dmp23_1) / pin(CLK) / timing(related_pin=CLK, timing_type=min_pulse_width) / fall_constraint(mpw_CONSTRAINT_4x4) / values / row 0 / [3] | pulse width | 0 |
| tt | cell(dmp23_1) / pin(MC) / timing(related_pin=CLK, timing_type=hold_rising) / rise_constraint(CONSTRAINT_4x4) / values / row 1 / [3] | setup/hold | -0.00317383 |
| tt | cell(dmp23_1) / pin(MC) / timing(related_pin=CLK, timing_type=hold_rising) / fall_constraint(CONSTRAINT_4x4) / values / row 2 / [3] | setup/hold | -0.00164795 |
| tt | cell(dmp23_1) / pin(MC) / timing(related_pin=CLK, timing_type=setup_rising) / rise_constraint(CONSTRAINT_4x4) / values / row 1 / [3] | setup/hold | 0.00317383 |
| tt | cell(dmp23_1) / pin(MC) / timing(related_pin=CLK, timing_type=setup_rising) / fall_constraint(CONSTRAINT_4x4) / values / row 2 / [3] | setup/hold | 0.00164795 |
| ss | cell(tspc_dff_1) / pin(D) / timing(related_pin=CLK, timing_type=hold_rising) / rise_constraint(CONSTRAINT_4x4) / values / row 3 / [1] | setup/hold | 0.0113277 |
| ss | cell(tspc_dff_1) / pin(D) / timing(related_pin=CLK, timing_type=setup_rising) / rise_constraint(CONSTRAINT_4x4) / values / row 3 / [1] | setup/hold | -0.00839806 |
| ss | cell(tspc_dff_1) / pin(CLK) / timing(related_pin=CLK, timing_type=min_pulse_width) / fall_constraint(mpw_CONSTRAINT_4x4) / values / row 0 / [2] | pulse width | 0 |
| ss | cell(tspc_dff_1) / pin(CLK) / timing(related_pin=CLK, timing_type=min_pulse_width) / fall_constraint(mpw_CONSTRAINT_4x4) / values / row 0 / [3] | pulse width | 0 |
| ss | cell(tspc_div2_1) / pin(CLK) / timing(related_pin=CLK, timing_type=min_pulse_width) / fall_constraint(mpw_CONSTRAINT_4x4) / values / row 0 / [3] | pulse width | 0 |
| ss | cell(tspc_div2r_1) / pin(CLK) / timing(related_pin=CLK, timing_type=min_pulse_width) / fall_constraint(mpw_CONSTRAINT_4x4) / values / row 0 / [3] | pulse width | 0 |
| ff | cell(tspc_dff_1) / pin(D) / timing(related_pin=CLK, timing_type=hold_rising) / rise_constraint(CONSTRAINT_4x4) / values / row 1 / [0] | setup/hold | 0.00457764 |
| ff | cell(tspc_dff_1) / pin(D) / timing(related_pin=CLK, timing_type=setup_rising) / rise_constraint(CONSTRAINT_4x4) / values / row 1 / [0] | setup/hold | -0.00384521 |
| ff | cell(tspc_dff_1) / pin(CLK) / timing(related_pin=CLK, timing_type=min_pulse_width) / rise_constraint(mpw_CONSTRAINT_4x4) / values / row 0 / [2] | pulse width | 0 |
| ff | cell(tspc_dff_1) / pin(CLK) / timing(related_pin=CLK, timing_type=min_pulse_width) / rise_constraint(mpw_CONSTRAINT_4x4) / values / row 0 / [3] | pulse width | 0 |
| ff | cell(tspc_dff_1) / pin(CLK) / timing(related_pin=CLK, timing_type=min_pulse_width) / fall_constraint(mpw_CONSTRAINT_4x4) / values / row 0 / [1] | pulse width | 0 |
| ff | cell(tspc_dff_1) / pin(CLK) / timing(related_pin=CLK, timing_type=min_pulse_width) / fall_constraint(mpw_CONSTRAINT_4x4) / values / row 0 / [2] | pulse width | 0 |
| ff | cell(tspc_dff_1) / pin(CLK) / timing(related_pin=CLK, timing_type=min_pulse_width) / fall_constraint(mpw_CONSTRAINT_4x4) / values / row 0 / [3] | pulse width | 0 |
| ff | cell(tspc_div2_1) / pin(CLK) / timing(related_pin=CLK, timing_type=min_pulse_width) / fall_constraint(mpw_CONSTRAINT_4x4) / values / row 0 / [1] | pulse width | 0 |
| ff | cell(tspc_div2_1) / pin(CLK) / timing(related_pin=CLK, timing_type=min_pulse_width) / fall_constraint(mpw_CONSTRAINT_4x4) / values / row 0 / [2] | pulse width | 0 |
| ff | cell(tspc_div2_1) / pin(CLK) / timing(related_pin=CLK, timing_type=min_pulse_width) / fall_constraint(mpw_CONSTRAINT_4x4) / values / row 0 / [3] | pulse width | 0 |
| ff | cell(tspc_div2r_1) / pin(CLK) / timing(related_pin=CLK, timing_type=min_pulse_width) / fall_constraint(mpw_CONSTRAINT_4x4) / values / row 0 / [1] | pulse width | 0 |
| ff | cell(tspc_div2r_1) / pin(CLK) / timing(related_pin=CLK, timing_type=min_pulse_width) / fall_constraint(mpw_CONSTRAINT_4x4) / values / row 0 / [2] | pulse width | 0 |
| ff | cell(tspc_div2r_1) / pin(CLK) / timing(related_pin=CLK, timing_type=min_pulse_width) / fall_constraint(mpw_CONSTRAINT_4x4) / values / row 0 / [3] | pulse width | 0 |
