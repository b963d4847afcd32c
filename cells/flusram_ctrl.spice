* flusram_ctrl: input latches, read and write sequencing, enables for the decoder and columns

.subckt flusram_ctrl CLK CEN WEN A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ SAE WEF WWLENF RWLENF RA0 RA1 RA2 RA3
+ DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ WE WWLEN RWLEN PCHB VDD VSS

* latch gate
* open only while CLK is low and WE, WWLEN and RWLEN are low at their far ends
* nor4_2: CLK rising closes the latches through one NMOS, which sets the hold time, and the
* double width speeds the opening edge through four series PMOS
xlatch_nor latch_openb CLK WEF WWLENF RWLENF VDD VSS sg13g2_nor4_2
* buf_8 into 22 latch gate pins and 60 um of wire
xlatch_buf latch_gate latch_openb VDD VSS sg13g2_buf_8
cw_latch_gate latch_gate VSS 12f

* input latches
xlat_a0 RA0 A0 latch_gate VDD VSS sg13g2_dlhq_1
xlat_a1 RA1 A1 latch_gate VDD VSS sg13g2_dlhq_1
xlat_a2 RA2 A2 latch_gate VDD VSS sg13g2_dlhq_1
xlat_a3 RA3 A3 latch_gate VDD VSS sg13g2_dlhq_1
xlat_cen cen_l CEN latch_gate VDD VSS sg13g2_dlhq_1
xlat_wen wen_l WEN latch_gate VDD VSS sg13g2_dlhq_1
xlat_d0 DQ0 D0 latch_gate VDD VSS sg13g2_dlhq_1
xlat_d1 DQ1 D1 latch_gate VDD VSS sg13g2_dlhq_1
xlat_d2 DQ2 D2 latch_gate VDD VSS sg13g2_dlhq_1
xlat_d3 DQ3 D3 latch_gate VDD VSS sg13g2_dlhq_1
xlat_d4 DQ4 D4 latch_gate VDD VSS sg13g2_dlhq_1
xlat_d5 DQ5 D5 latch_gate VDD VSS sg13g2_dlhq_1
xlat_d6 DQ6 D6 latch_gate VDD VSS sg13g2_dlhq_1
xlat_d7 DQ7 D7 latch_gate VDD VSS sg13g2_dlhq_1
xlat_d8 DQ8 D8 latch_gate VDD VSS sg13g2_dlhq_1
xlat_d9 DQ9 D9 latch_gate VDD VSS sg13g2_dlhq_1
xlat_d10 DQ10 D10 latch_gate VDD VSS sg13g2_dlhq_1
xlat_d11 DQ11 D11 latch_gate VDD VSS sg13g2_dlhq_1
xlat_d12 DQ12 D12 latch_gate VDD VSS sg13g2_dlhq_1
xlat_d13 DQ13 D13 latch_gate VDD VSS sg13g2_dlhq_1
xlat_d14 DQ14 D14 latch_gate VDD VSS sg13g2_dlhq_1
xlat_d15 DQ15 D15 latch_gate VDD VSS sg13g2_dlhq_1

* operation decode
xdec_rd rd cen_l wen_l VDD VSS sg13g2_nor2b_1
xdec_wr wr cen_l wen_l VDD VSS sg13g2_nor2_1

* read
* SAE clears the flop, so the read ends on its own and CLK falling takes no part
xsae_inv sae_b SAE VDD VSS sg13g2_inv_1
* dfrbp_2 for its Q_N, one stage ahead of Q, which starts both RWLEN and the precharge release
xread_flop read_q read_qb CLK rd sae_b VDD VSS sg13g2_dfrbp_2
* inv_4 into 17 nand2 inputs and 7 fF of wire
xrwlen_drv RWLEN read_qb VDD VSS sg13g2_inv_4

* precharge release
* PCHB rises one stage after read_qb, two ahead of RWL, and falls three stages after
* RWLENF, one more than the row gate and driver take to drop RWL
xpchb_hold0 rwlen_hold RWLENF VDD VSS sg13g2_buf_1
xpchb_hold1 rwlen_holdb rwlen_hold VDD VSS sg13g2_inv_1
* nand2_2 into 17 precharge gates and 10 fF of column wire
xpchb_drv PCHB read_qb rwlen_holdb VDD VSS sg13g2_nand2_2

* write enable
* no flop: the latched request holds while the latches are closed, and a flop cost
* 27 ns at sf_cold and 120 ns at ss_cold before WE could rise
* WE stays high after CLK falls until WWLEN is low at its far end and two stages more,
* so the write drivers release after WWL has fallen
xwe_hold wwlen_hold WWLENF VDD VSS sg13g2_buf_1
xwe_gate we_b CLK wwlen_hold wr VDD VSS sg13g2_o21ai_1
* inv_4 into 32 driver gates of 1 um and 10 fF of column wire
xwe_drv WE we_b VDD VSS sg13g2_inv_4

* write wordline enable
* WWLEN waits for WE at its far end. This gate and driver with the row gate and driver
* already give WWL a lead of about 90 ns at sf_cold, over the 40 ns wanted, so no delay
* cell is fitted. For more lead, put dlygate4sd3_1 cells (about 24 ns each at sf_cold)
* in series between WEF and the A input below.
xwwlen_gate wwlen_b WEF CLK VDD VSS sg13g2_nand2_1
* inv_4 into 16 nand2 inputs and 7 fF of wire
xwwlen_drv WWLEN wwlen_b VDD VSS sg13g2_inv_4

.ends flusram_ctrl
