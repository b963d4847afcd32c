.subckt flusram_column WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PCHB WE D SAE RSTN Q VDD VSS

* cells
xcell0 WWL0 RWL0 WBL WBLB RBL VDD VSS flusram_cell
xcell1 WWL1 RWL1 WBL WBLB RBL VDD VSS flusram_cell
xcell2 WWL2 RWL2 WBL WBLB RBL VDD VSS flusram_cell
xcell3 WWL3 RWL3 WBL WBLB RBL VDD VSS flusram_cell
xcell4 WWL4 RWL4 WBL WBLB RBL VDD VSS flusram_cell
xcell5 WWL5 RWL5 WBL WBLB RBL VDD VSS flusram_cell
xcell6 WWL6 RWL6 WBL WBLB RBL VDD VSS flusram_cell
xcell7 WWL7 RWL7 WBL WBLB RBL VDD VSS flusram_cell
xcell8 WWL8 RWL8 WBL WBLB RBL VDD VSS flusram_cell
xcell9 WWL9 RWL9 WBL WBLB RBL VDD VSS flusram_cell
xcell10 WWL10 RWL10 WBL WBLB RBL VDD VSS flusram_cell
xcell11 WWL11 RWL11 WBL WBLB RBL VDD VSS flusram_cell
xcell12 WWL12 RWL12 WBL WBLB RBL VDD VSS flusram_cell
xcell13 WWL13 RWL13 WBL WBLB RBL VDD VSS flusram_cell
xcell14 WWL14 RWL14 WBL WBLB RBL VDD VSS flusram_cell
xcell15 WWL15 RWL15 WBL WBLB RBL VDD VSS flusram_cell

* read bitline precharge
* no keeper: RBL floats high only for the read, and the worst leakage of 15 stored ones takes it down a few mV in that time
xpre RBL PCHB VDD VDD sg13_lv_pmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ l=0.3u: 2.3x the current of l=0.13u at ss_cold (device facts)

* sense stage
* the NMOS near its current peak (l=0.25u) against a narrow short PMOS puts VM near 0.22 V at tt
* and below 0.3 V at sf_cold; the replica detector is the same pair
xsense_p SO RBL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsense_n SO RBL VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* capture flop
* C2MOS master-slave, transparent master while SAE is low, so Q moves only on the rising edge.
* NMOS at l=0.25u like the read stack, so the setup time follows the cell and the replica over corners
* instead of the far slower minimum-length library flop.
* everything after SAE (clock inverter, slave, reset nand, Q driver) must finish well inside the cycle at
* ss_cold on a mismatched die, so its PMOS are at l=0.3u and none of its devices is at minimum area;
* with 0.13u PMOS a slow die left Q unsettled at the next rising edge
xck_p SAEB SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ local clock inverter; SAEB rises only at the end of the read
xck_n SAEB SAE VSS VSS sg13_lv_nmos w=0.4u l=0.25u ad=0.136p as=0.136p pd=1.48u ps=1.48u  $ SAEB falls into the slave PMOS
xm_p1 m_p SO VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ master input, open while SAE is low
xm_p2 M SAE m_p VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_n2 M SAEB m_n VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_n1 m_n SO VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmi_p MB M VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ master loop
xmi_n MB M VSS VSS sg13_lv_nmos w=0.15u l=0.25u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmk_p1 mk_p MB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmk_p2 M SAEB mk_p VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmk_n2 M SAE mk_n VSS sg13_lv_nmos w=0.15u l=0.25u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmk_n1 mk_n MB VSS VSS sg13_lv_nmos w=0.15u l=0.25u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs_p1 s_p M VDD VDD sg13_lv_pmos w=0.6u l=0.3u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ slave input, open while SAE is high; 2.3x the current of l=0.13u at ss_cold
xs_p2 S SAEB s_p VDD sg13_lv_pmos w=0.6u l=0.3u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ no wider: s_p1 loads M, which sets the setup time, and every read swings these gates
xs_n2 S SAE s_n VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ l=0.25u NMOS pulls S down well ahead of the PMOS side
xs_n1 s_n M VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ as xs_n2
* the slave's loop gate is a nand with RSTN, so reset holds SB high and the keeper clears S and Q
xsi_p SB S VDD VDD sg13_lv_pmos w=0.6u l=0.3u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ SB rises into the Q driver
xsi_n SB S si_n VSS sg13_lv_nmos w=0.4u l=0.25u ad=0.136p as=0.136p pd=1.48u ps=1.48u  $ two in series against one PMOS
xsr_p SB RSTN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ reset pull-up, off the data path
xsr_n si_n RSTN VSS VSS sg13_lv_nmos w=0.4u l=0.25u ad=0.136p as=0.136p pd=1.48u ps=1.48u  $ in series with si_n, so as wide
xsk_p1 sk_p SB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsk_p2 S SAE sk_p VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsk_n2 S SAEB sk_n VSS sg13_lv_nmos w=0.15u l=0.25u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsk_n1 sk_n SB VSS VSS sg13_lv_nmos w=0.15u l=0.25u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* output driver
* l=0.3u like the rest of the read path: a kit inverter slows 24x to ss_cold, this one about 6x
xout_p Q SB VDD VDD sg13_lv_pmos w=0.8u l=0.3u ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ 5 fF pin load and the output wire
xout_n Q SB VSS VSS sg13_lv_nmos w=0.4u l=0.3u ad=0.136p as=0.136p pd=1.48u ps=1.48u  $ half the PMOS, the NMOS being the stronger

* write driver
* WE low parks both lines at VDD: nothing floats, the cross-coupled pair carries no current, and the
* addressed cell never sees the previous word
xdata_p DB D VDD VDD sg13_lv_pmos w=0.6u l=0.3u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ one pull-down gate, ahead of WE
xdata_n DB D VSS VSS sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpd_bl WBL DB nbl VSS sg13_lv_nmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ l=0.35u: peak NMOS current, wins at sf_cold
xen_bl nbl WE VSS VSS sg13_lv_nmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpd_blb WBLB D nblb VSS sg13_lv_nmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xen_blb nblb WE VSS VSS sg13_lv_nmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xcc_bl WBL WBLB VDD VDD sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long and weak: loses to the pull-down even at sf_cold
xcc_blb WBLB WBL VDD VDD sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xidle_bl WBL WE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ restores a line in the clock-low phase
xidle_blb WBLB WE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends flusram_column
