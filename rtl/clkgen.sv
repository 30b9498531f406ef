// Two-phase non-overlapping clock generator for the switched-capacitor biquad, built from
// sg13g2 standard cells. CLK high selects phase 1 and CLK low phase 2. Each early phase comes
// from a cross-coupled NOR that waits for the other delayed phase to fall. A delayed phase is
// the OR of its early phase and the end of its delay chain, so it rises with the early phase
// and falls one chain later, and the chains set the non-overlap gap and the falling-edge skew.
// RSTN is synchronised by two flops, and while RST is high phase 1 is held on and phase 2 off.
module clkgen (
    input  wire CLK,
    input  wire RSTN,
    output wire PHI1,
    output wire PHI1D,
    output wire PHI2,
    output wire PHI2D,
    output wire PHI1B,
    output wire PHI1DB,
    output wire PHI2B,
    output wire PHI2DB,
    output wire RST,
    output wire RSTB
);

    wire tie_high;
    wire clk_n;
    wire clk_int;
    wire sync_mid;
    wire running;
    wire hold;
    wire select_n;
    wire select;
    wire early_one;
    wire early_two;
    wire chain_one_a;
    wire chain_one_b;
    wire chain_two_a;
    wire chain_two_b;
    wire chain_one_end;
    wire chain_two_end;
    wire late_one;
    wire late_two;
    wire late_one_n;
    wire late_two_n;

    // reset synchroniser
    sg13g2_tiehi tie (.L_HI(tie_high));
    // clock input as two inverters: the internal node of sg13g2_buf_2 here
    // stopped ngspice at clock edges of the 0.5 ns external clock
    sg13g2_inv_1 clk_input (.A(CLK), .Y(clk_n));
    sg13g2_inv_4 clk_driver (.A(clk_n), .Y(clk_int));
    sg13g2_dfrbp_1 sync_first (.CLK(clk_int), .D(tie_high), .RESET_B(RSTN), .Q(sync_mid), .Q_N());
    sg13g2_dfrbp_1 sync_second (.CLK(clk_int), .D(sync_mid), .RESET_B(RSTN), .Q(running), .Q_N(hold));

    // phase select, forced to phase 1 in reset
    sg13g2_nor2_1 select_gate (.A(clk_int), .B(hold), .Y(select_n));
    sg13g2_inv_1 select_inverter (.A(select_n), .Y(select));

    // non-overlap loop
    sg13g2_nor2_2 nor_one (.A(select_n), .B(late_two), .Y(early_one));
    sg13g2_nor2_2 nor_two (.A(select), .B(late_one), .Y(early_two));

    // delay chains, three stages each
    sg13g2_dlygate4sd1_1 delay_one_a (.A(early_one), .X(chain_one_a));
    sg13g2_dlygate4sd1_1 delay_one_b (.A(chain_one_a), .X(chain_one_b));
    sg13g2_dlygate4sd1_1 delay_one_c (.A(chain_one_b), .X(chain_one_end));
    sg13g2_dlygate4sd1_1 delay_two_a (.A(early_two), .X(chain_two_a));
    sg13g2_dlygate4sd1_1 delay_two_b (.A(chain_two_a), .X(chain_two_b));
    sg13g2_dlygate4sd1_1 delay_two_c (.A(chain_two_b), .X(chain_two_end));

    // delayed phases
    // PHI1DB and PHI2DB start the plate switch boost, so they are taken from the NOR
    // itself and not through PHI1D and PHI2D, which saves an inverter in the window.
    sg13g2_nor2_2 hold_one (.A(early_one), .B(chain_one_end), .Y(late_one_n));
    sg13g2_nor2_2 hold_two (.A(early_two), .B(chain_two_end), .Y(late_two_n));
    // With sg13g2_inv_4 here ngspice found no operating point at slow (every stepping
    // method failed), so the delayed phases get sg13g2_inv_8, which converges at all corners.
    sg13g2_inv_8 late_one_driver (.A(late_one_n), .Y(late_one));
    sg13g2_inv_8 late_two_driver (.A(late_two_n), .Y(late_two));

    // complements
    // The switch network reads none of PHI1B, PHI2B, PHI1D and PHI2D. PHI1B and PHI2B
    // come straight from unit inverters.
    sg13g2_inv_1 early_one_inverter (.A(early_one), .Y(PHI1B));
    sg13g2_inv_1 early_two_inverter (.A(early_two), .Y(PHI2B));

    // output drivers
    sg13g2_buf_8 phi1_driver (.A(early_one), .X(PHI1));
    sg13g2_buf_8 phi1db_driver (.A(late_one_n), .X(PHI1DB));
    sg13g2_buf_8 phi2_driver (.A(early_two), .X(PHI2));
    sg13g2_buf_8 phi2db_driver (.A(late_two_n), .X(PHI2DB));
    sg13g2_buf_4 rst_driver (.A(hold), .X(RST));
    sg13g2_buf_4 rstb_driver (.A(running), .X(RSTB));

    assign PHI1D = late_one;
    assign PHI2D = late_two;

endmodule
