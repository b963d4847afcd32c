* gates
* every timing gate is built from these at l = 0.3u, where both devices carry far more current near
* threshold than at minimum length; widths are given and justified on each instance

.subckt flusram_ctrl_inv Y A VDD VSS wn=0.5u wp=1u
xn Y A VSS VSS sg13_lv_nmos w={wn} l=0.3u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}  $ width from the instance
xp Y A VDD VDD sg13_lv_pmos w={wp} l=0.3u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}  $ width from the instance
.ends flusram_ctrl_inv

* A is the input next to the output, for the signal that arrives last
.subckt flusram_ctrl_nand2 Y A B VDD VSS wn=0.5u wp=1u
xna Y A mid VSS sg13_lv_nmos w={wn} l=0.3u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}  $ width from the instance
xnb mid B VSS VSS sg13_lv_nmos w={wn} l=0.3u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}  $ width from the instance
xpa Y A VDD VDD sg13_lv_pmos w={wp} l=0.3u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}  $ width from the instance
xpb Y B VDD VDD sg13_lv_pmos w={wp} l=0.3u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}  $ width from the instance
.ends flusram_ctrl_nand2

.subckt flusram_ctrl_nand3 Y A B C VDD VSS wn=0.75u wp=1u
xna Y A mid1 VSS sg13_lv_nmos w={wn} l=0.3u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}  $ width from the instance
xnb mid1 B mid2 VSS sg13_lv_nmos w={wn} l=0.3u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}  $ width from the instance
xnc mid2 C VSS VSS sg13_lv_nmos w={wn} l=0.3u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}  $ width from the instance
xpa Y A VDD VDD sg13_lv_pmos w={wp} l=0.3u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}  $ width from the instance
xpb Y B VDD VDD sg13_lv_pmos w={wp} l=0.3u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}  $ width from the instance
xpc Y C VDD VDD sg13_lv_pmos w={wp} l=0.3u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}  $ width from the instance
.ends flusram_ctrl_nand3

.subckt flusram_ctrl_nor2 Y A B VDD VSS wn=0.5u wp=2u
xna Y A VSS VSS sg13_lv_nmos w={wn} l=0.3u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}  $ width from the instance
xnb Y B VSS VSS sg13_lv_nmos w={wn} l=0.3u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}  $ width from the instance
xpa Y A mid VDD sg13_lv_pmos w={wp} l=0.3u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}  $ width from the instance
xpb mid B VDD VDD sg13_lv_pmos w={wp} l=0.3u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}  $ width from the instance
.ends flusram_ctrl_nor2

.subckt flusram_ctrl_nor3 Y A B C VDD VSS wn=0.5u wp=2u
xna Y A VSS VSS sg13_lv_nmos w={wn} l=0.3u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}  $ width from the instance
xnb Y B VSS VSS sg13_lv_nmos w={wn} l=0.3u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}  $ width from the instance
xnc Y C VSS VSS sg13_lv_nmos w={wn} l=0.3u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}  $ width from the instance
xpa Y A mid1 VDD sg13_lv_pmos w={wp} l=0.3u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}  $ width from the instance
xpb mid1 B mid2 VDD sg13_lv_pmos w={wp} l=0.3u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}  $ width from the instance
xpc mid2 C VDD VDD sg13_lv_pmos w={wp} l=0.3u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}  $ width from the instance
.ends flusram_ctrl_nor3

* transparent while EN is high; Q follows D
.subckt flusram_ctrl_latch D EN ENB Q VDD VSS wn=0.5u wp=1u wcn=0.5u wcp=1u
xin_p1 in_p D VDD VDD sg13_lv_pmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ stacked pull-up twice the NMOS, PMOS being weaker near threshold
xin_p2 store ENB in_p VDD sg13_lv_pmos w={wcp} l=0.3u ad={wcp*0.34u} as={wcp*0.34u} pd={2*wcp+0.68u} ps={2*wcp+0.68u}  $ width from the instance
xin_n2 store EN in_n VSS sg13_lv_nmos w={wcn} l=0.3u ad={wcn*0.34u} as={wcn*0.34u} pd={2*wcn+0.68u} ps={2*wcn+0.68u}  $ width from the instance
xin_n1 in_n D VSS VSS sg13_lv_nmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as the other pull-down
xkeep_p1 keep_p Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ keeper: holds the state only, least size
xkeep_p2 store EN keep_p VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ keeper
xkeep_n2 store ENB keep_n VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ keeper
xkeep_n1 keep_n Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ keeper
xout_n Q store VSS VSS sg13_lv_nmos w={wn} l=0.3u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}  $ width from the instance
xout_p Q store VDD VDD sg13_lv_pmos w={wp} l=0.3u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}  $ width from the instance
.ends flusram_ctrl_latch

.subckt flusram_ctrl CLK RSTN CEN WEN A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ SAE WEF WWLENF RWLENF PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3
+ DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ WE WWLEN RWLEN PCHB VDD VSS

* latch enables
* the latches open once CLK is low and both wordline enables are low at their far ends, since every
* row gate is shut by then; the data latches also wait for WE, which stays high until WWL is down
xclock_b clock_b CLK VDD VSS flusram_ctrl_inv wn=0.5u wp=2u  $ two gates
xwwlen_off wwlen_off WWLENF VDD VSS flusram_ctrl_inv wn=0.3u wp=1.2u  $ one gate
xrwlen_off rwlen_off RWLENF VDD VSS flusram_ctrl_inv wn=0.3u wp=1.2u  $ one gate
xwe_off we_off WEF VDD VSS flusram_ctrl_inv wn=0.3u wp=1.2u  $ one gate
xopen latch_enb clock_b wwlen_off rwlen_off VDD VSS flusram_ctrl_nand3 wn=1.5u wp=1.5u  $ six latch PMOS gates and a buffer
xopen_buf latch_en latch_enb VDD VSS flusram_ctrl_inv wn=0.75u wp=3u  $ six latch NMOS gates and the data gate
xdata_open data_enb latch_en we_off VDD VSS flusram_ctrl_nand2 wn=1u wp=1u  $ sixteen latch PMOS gates and a buffer
xdata_open_buf data_en data_enb VDD VSS flusram_ctrl_inv wn=0.5u wp=2u  $ sixteen latch NMOS gates

* address and operation latches
xlatch_a0 A0 latch_en latch_enb addr0 VDD VSS flusram_ctrl_latch wn=0.5u wp=2u  $ two predecode gates and the complement
xlatch_a1 A1 latch_en latch_enb addr1 VDD VSS flusram_ctrl_latch wn=0.5u wp=2u  $ two predecode gates and the complement
xlatch_a2 A2 latch_en latch_enb addr2 VDD VSS flusram_ctrl_latch wn=0.5u wp=2u  $ two predecode gates and the complement
xlatch_a3 A3 latch_en latch_enb addr3 VDD VSS flusram_ctrl_latch wn=0.5u wp=2u  $ two predecode gates and the complement
xaddr0_b addr0_b addr0 VDD VSS flusram_ctrl_inv wn=0.5u wp=2u  $ two predecode gates
xaddr1_b addr1_b addr1 VDD VSS flusram_ctrl_inv wn=0.5u wp=2u  $ two predecode gates
xaddr2_b addr2_b addr2 VDD VSS flusram_ctrl_inv wn=0.5u wp=2u  $ two predecode gates
xaddr3_b addr3_b addr3 VDD VSS flusram_ctrl_inv wn=0.5u wp=2u  $ two predecode gates
xlatch_cen CEN latch_en latch_enb cen_q VDD VSS flusram_ctrl_latch wn=0.3u wp=1.2u  $ two request gates
xlatch_wen WEN latch_en latch_enb wen_q VDD VSS flusram_ctrl_latch wn=0.3u wp=1.2u  $ a request gate and the complement
xwen_b wen_b wen_q VDD VSS flusram_ctrl_inv wn=0.3u wp=1.2u  $ one request gate

* data latches
* narrow clock devices: data_en swings every cycle, and the data have the whole low phase to settle
xlatch_d0 D0 data_en data_enb DQ0 VDD VSS flusram_ctrl_latch wn=0.5u wp=2u wcn=0.2u wcp=0.4u  $ the column's data inverter, a pull-down gate and 30 um of wire
xlatch_d1 D1 data_en data_enb DQ1 VDD VSS flusram_ctrl_latch wn=0.5u wp=2u wcn=0.2u wcp=0.4u  $ the column's data inverter, a pull-down gate and 30 um of wire
xlatch_d2 D2 data_en data_enb DQ2 VDD VSS flusram_ctrl_latch wn=0.5u wp=2u wcn=0.2u wcp=0.4u  $ the column's data inverter, a pull-down gate and 30 um of wire
xlatch_d3 D3 data_en data_enb DQ3 VDD VSS flusram_ctrl_latch wn=0.5u wp=2u wcn=0.2u wcp=0.4u  $ the column's data inverter, a pull-down gate and 30 um of wire
xlatch_d4 D4 data_en data_enb DQ4 VDD VSS flusram_ctrl_latch wn=0.5u wp=2u wcn=0.2u wcp=0.4u  $ the column's data inverter, a pull-down gate and 30 um of wire
xlatch_d5 D5 data_en data_enb DQ5 VDD VSS flusram_ctrl_latch wn=0.5u wp=2u wcn=0.2u wcp=0.4u  $ the column's data inverter, a pull-down gate and 30 um of wire
xlatch_d6 D6 data_en data_enb DQ6 VDD VSS flusram_ctrl_latch wn=0.5u wp=2u wcn=0.2u wcp=0.4u  $ the column's data inverter, a pull-down gate and 30 um of wire
xlatch_d7 D7 data_en data_enb DQ7 VDD VSS flusram_ctrl_latch wn=0.5u wp=2u wcn=0.2u wcp=0.4u  $ the column's data inverter, a pull-down gate and 30 um of wire
xlatch_d8 D8 data_en data_enb DQ8 VDD VSS flusram_ctrl_latch wn=0.5u wp=2u wcn=0.2u wcp=0.4u  $ the column's data inverter, a pull-down gate and 30 um of wire
xlatch_d9 D9 data_en data_enb DQ9 VDD VSS flusram_ctrl_latch wn=0.5u wp=2u wcn=0.2u wcp=0.4u  $ the column's data inverter, a pull-down gate and 30 um of wire
xlatch_d10 D10 data_en data_enb DQ10 VDD VSS flusram_ctrl_latch wn=0.5u wp=2u wcn=0.2u wcp=0.4u  $ the column's data inverter, a pull-down gate and 30 um of wire
xlatch_d11 D11 data_en data_enb DQ11 VDD VSS flusram_ctrl_latch wn=0.5u wp=2u wcn=0.2u wcp=0.4u  $ the column's data inverter, a pull-down gate and 30 um of wire
xlatch_d12 D12 data_en data_enb DQ12 VDD VSS flusram_ctrl_latch wn=0.5u wp=2u wcn=0.2u wcp=0.4u  $ the column's data inverter, a pull-down gate and 30 um of wire
xlatch_d13 D13 data_en data_enb DQ13 VDD VSS flusram_ctrl_latch wn=0.5u wp=2u wcn=0.2u wcp=0.4u  $ the column's data inverter, a pull-down gate and 30 um of wire
xlatch_d14 D14 data_en data_enb DQ14 VDD VSS flusram_ctrl_latch wn=0.5u wp=2u wcn=0.2u wcp=0.4u  $ the column's data inverter, a pull-down gate and 30 um of wire
xlatch_d15 D15 data_en data_enb DQ15 VDD VSS flusram_ctrl_latch wn=0.5u wp=2u wcn=0.2u wcp=0.4u  $ the column's data inverter, a pull-down gate and 30 um of wire

* predecode, active low
* settles while CLK is low, so it is off the enable path; sized for the select edges of the next address
xpre_a0 PA0 addr0_b addr1_b VDD VSS flusram_ctrl_nand2 wn=1u wp=2u  $ four row selects and 32 um of wire
xpre_a1 PA1 addr0 addr1_b VDD VSS flusram_ctrl_nand2 wn=1u wp=2u  $ four row selects and 32 um of wire
xpre_a2 PA2 addr0_b addr1 VDD VSS flusram_ctrl_nand2 wn=1u wp=2u  $ four row selects and 32 um of wire
xpre_a3 PA3 addr0 addr1 VDD VSS flusram_ctrl_nand2 wn=1u wp=2u  $ four row selects and 32 um of wire
xpre_b0 PB0 addr2_b addr3_b VDD VSS flusram_ctrl_nand2 wn=1u wp=2u  $ four row selects and 32 um of wire
xpre_b1 PB1 addr2 addr3_b VDD VSS flusram_ctrl_nand2 wn=1u wp=2u  $ four row selects and 32 um of wire
xpre_b2 PB2 addr2_b addr3 VDD VSS flusram_ctrl_nand2 wn=1u wp=2u  $ four row selects and 32 um of wire
xpre_b3 PB3 addr2 addr3 VDD VSS flusram_ctrl_nand2 wn=1u wp=2u  $ four row selects and 32 um of wire

* requests
* a read starts only once the previous read's SAE is low, since the replica bitline is not restored before
xread_request read_request cen_q wen_b SAE VDD VSS flusram_ctrl_nor3 wn=0.3u wp=1.5u  $ settles while CLK is low
xwrite_request write_request cen_q wen_q VDD VSS flusram_ctrl_nor2 wn=0.3u wp=1.2u  $ settles while CLK is low

* cycle start
* armed is set while CLK is low and cleared once a cycle has started, so a rising edge starts one
* cycle only, however long CLK stays high after the cycle has ended
xarm_set arm_set_b clock_b RSTN VDD VSS flusram_ctrl_nand2 wn=0.5u wp=1u  $ one latch input
xarm_reset arm_reset_b CLK started VDD VSS flusram_ctrl_nand2 wn=0.5u wp=1u  $ one latch input
xarmed armed arm_set_b armed_b VDD VSS flusram_ctrl_nand2 wn=0.5u wp=1u  $ two set gates
xarmed_b armed_b arm_reset_b RSTN armed VDD VSS flusram_ctrl_nand3 wn=0.5u wp=0.5u  $ one gate
xstarted started read_b write_b VDD VSS flusram_ctrl_nand2 wn=0.5u wp=1u  $ one gate

* read state
xset_read set_read_b CLK armed read_request VDD VSS flusram_ctrl_nand3 wn=2u wp=1.5u  $ the read latch and the precharge driver
xread read set_read_b read_b VDD VSS flusram_ctrl_nand2 wn=1u wp=3u  $ two gates; the PMOS starts the read
xread_b read_b read sae_b RSTN VDD VSS flusram_ctrl_nand3 wn=1.5u wp=2u  $ the precharge driver; the PMOS ends the read
xsae_b sae_b SAE VDD VSS flusram_ctrl_inv wn=1u wp=1u  $ low trip point, so the read ends early on the slow rise of SAE

* write state
xset_write set_write_b CLK armed write_request VDD VSS flusram_ctrl_nand3 wn=2u wp=1.5u  $ the write latch and the WE driver
xwrite write set_write_b write_b VDD VSS flusram_ctrl_nand2 wn=1u wp=3u  $ two gates; the PMOS starts the write
xwrite_b write_b write done_b RSTN VDD VSS flusram_ctrl_nand3 wn=1.5u wp=2u  $ the WE driver; the PMOS ends the write

* read enables
xrwlen_pre rwlen_b read sae_b VDD VSS flusram_ctrl_nand2 wn=1.5u wp=3u  $ the driver's gate; SAE drops RWLEN in three stages
xrwlen RWLEN rwlen_b VDD VSS flusram_ctrl_inv wn=2u wp=8u  $ 18 nand2_2 inputs and 7 fF of wire

* read row copy
* a row gate and driver of the decoder with the gate load of a read wordline, counting the inverter that
* reads it, so that the precharge returns only after every RWL has fallen; the select input is tied to
* VDD, because a tie cell takes microseconds to come up at ss_cold
xread_row_gate read_row_gate_b RWLENF VDD VDD VSS sg13g2_nand2_2
xread_row_drv read_row read_row_gate_b VDD VSS sg13g2_inv_2
xread_row_load VSS read_row VSS VSS sg13_lv_nmos w=2.1u l=0.25u ad=0.714p as=0.714p pd=4.88u ps=4.88u  $ with the inverter below, the gate area of a row's sixteen read stacks
cw_read_row read_row VSS 10f
xread_row_b read_row_b read_row VDD VSS flusram_ctrl_inv wn=0.75u wp=3u  $ the precharge driver; wide PMOS for a trip point near half supply

* precharge release
* PCHB is high while the read is set or on, or the row copy is up; the set pulse releases the
* precharge two stages ahead of RWLEN, since at ff_hot the kit row path alone gave no lead
xpchb PCHB read_row_b read_b set_read_b VDD VSS flusram_ctrl_nand3 wn=4.5u wp=4u  $ 17 precharge gates and 10 fF of wire

* write enable
* WE is high while the write is set or on, or the write row copy is up
xwe WE write_row_b write_b set_write_b VDD VSS flusram_ctrl_nand3 wn=6u wp=6u  $ 64 write-driver gates and 10 fF of wire

* write wordline enable
* WWLEN waits for WE at its far end; the row gate and driver behind it give the write bitline its time to fall
xwwlen_pre wwlen_b WEF write VDD VSS flusram_ctrl_nand2 wn=2u wp=3u  $ the driver's gate
xwwlen WWLEN wwlen_b VDD VSS flusram_ctrl_inv wn=2u wp=8u  $ 17 nand2_2 inputs and 7 fF of wire

* write row copy
xwrite_row_gate write_row_gate_b WWLENF VDD VDD VSS sg13g2_nand2_2
xwrite_row_drv write_row write_row_gate_b VDD VSS sg13g2_inv_2
xwrite_row_load VSS write_row VSS VSS sg13_lv_nmos w=6.9u l=0.25u ad=2.346p as=2.346p pd=14.48u ps=14.48u  $ with the inverter below, the gate area of a row's 32 write-access devices
cw_write_row write_row VSS 10f
xwrite_row_b write_row_b write_row VDD VSS flusram_ctrl_inv wn=0.75u wp=3u  $ the WE driver and the timer; wide PMOS for a trip point near half supply

* write timer
* counts from the row copy's WWL, so the cell gets this long with its wordline high at any corner
xtimer1 timer1 write_row_b VDD VSS flusram_ctrl_inv wn=0.3u wp=1.2u  $ delay stage
xtimer2 done_b timer1 VDD VSS flusram_ctrl_inv wn=0.5u wp=2u  $ delay stage, one latch input

.ends flusram_ctrl
