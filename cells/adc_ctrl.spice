* adc_ctrl: GENERATED FILE, DO NOT EDIT.
* Written by scripts/ctrl_to_spice.py from the gate-level netlist build/rtl/adc_ctrl.syn.v
* (Yosys synthesis of rtl/adc_encoder.sv, rtl/adc_phases.sv, rtl/adc_ctrl.sv)
* with the port order of the cells in $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice.
* Change the RTL and run `make -C rtl spice` instead of editing this file.
* 74 kit cells: 2 and2_0, 1 and3_1, 5 clkinv_1, 2 conb_1, 1 dfrtn_1, 27 dfrtp_1, 2 dfstp_1, 2 dlxtn_1, 11 maj3_1, 2 nor2_1, 1 nor3_1, 2 or2_0, 8 xnor2_1, 1 xnor3_1, 2 xor2_1, 5 xor3_1
* Supplies: VPWR and VPB on VDDD, VGND and VNB on VSS.
.subckt adc_ctrl VDDD VSS CLK RST_N D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 AZR
+ OOSR AMPR LATR PARK DOUT0 DOUT1 DOUT2 DOUT3 DVALID
X_032_ n_slot_0 VSS VSS VDDD VDDD n_u_phases_nxt_0 sky130_fd_sc_hd__clkinv_1
X_033_ n_slot_1 VSS VSS VDDD VDDD n__000_ sky130_fd_sc_hd__clkinv_1
X_034_ n_u_phases_nxt_0 n_slot_1 VSS VSS VDDD VDDD n_en_cap sky130_fd_sc_hd__nor2_1
X_035_ n_slot_0 n__000_ VSS VSS VDDD VDDD n_en_out sky130_fd_sc_hd__nor2_1
X_036_ n_en_cap n_en_out VSS VSS VDDD VDDD n_u_phases_nxt_1 sky130_fd_sc_hd__or2_0
X_037_ n_cap_q_13 n_cap_q_12 VSS VSS VDDD VDDD n__004_ sky130_fd_sc_hd__xnor2_1
X_038_ n_cap_q_14 n__004_ VSS VSS VDDD VDDD n__005_ sky130_fd_sc_hd__xnor2_1
X_039_ n_cap_q_6 n_cap_q_8 n_cap_q_10 VSS VSS VDDD VDDD n__006_ sky130_fd_sc_hd__xor3_1
X_040_ n_cap_q_1 n_cap_q_2 n_cap_q_4 VSS VSS VDDD VDDD n__007_ sky130_fd_sc_hd__xor3_1
X_041_ n_cap_q_15 n__006_ n__007_ VSS VSS VDDD VDDD n__008_ sky130_fd_sc_hd__xor3_1
X_042_ n_cap_q_11 n__005_ n__008_ VSS VSS VDDD VDDD n__009_ sky130_fd_sc_hd__xor3_1
X_043_ n_cap_q_7 n_cap_q_9 n__009_ VSS VSS VDDD VDDD n__010_ sky130_fd_sc_hd__maj3_1
X_044_ n_cap_q_13 n_cap_q_12 n_cap_q_14 VSS VSS VDDD VDDD n__011_ sky130_fd_sc_hd__maj3_1
X_045_ n__011_ VSS VSS VDDD VDDD n__012_ sky130_fd_sc_hd__clkinv_1
X_046_ n_cap_q_11 n__005_ n__008_ VSS VSS VDDD VDDD n__013_ sky130_fd_sc_hd__maj3_1
X_047_ n__013_ VSS VSS VDDD VDDD n__014_ sky130_fd_sc_hd__clkinv_1
X_048_ n_cap_q_6 n_cap_q_8 n_cap_q_10 VSS VSS VDDD VDDD n__015_ sky130_fd_sc_hd__maj3_1
X_049_ n_cap_q_1 n_cap_q_2 n_cap_q_4 VSS VSS VDDD VDDD n__016_ sky130_fd_sc_hd__maj3_1
X_050_ n_cap_q_15 n__006_ n__007_ VSS VSS VDDD VDDD n__017_ sky130_fd_sc_hd__maj3_1
X_051_ n__016_ n__017_ VSS VSS VDDD VDDD n__018_ sky130_fd_sc_hd__xor2_1
X_052_ n__015_ n__018_ VSS VSS VDDD VDDD n__019_ sky130_fd_sc_hd__xnor2_1
X_053_ n__011_ n__013_ n__019_ VSS VSS VDDD VDDD n__020_ sky130_fd_sc_hd__xnor3_1
X_054_ n_cap_q_7 n_cap_q_9 n__009_ VSS VSS VDDD VDDD n__021_ sky130_fd_sc_hd__xor3_1
X_055_ n_cap_q_5 n__021_ VSS VSS VDDD VDDD n__022_ sky130_fd_sc_hd__xnor2_1
X_056_ n_cap_q_5 n_cap_q_3 n__021_ VSS VSS VDDD VDDD n__023_ sky130_fd_sc_hd__maj3_1
X_057_ n__010_ n__020_ VSS VSS VDDD VDDD n__024_ sky130_fd_sc_hd__xnor2_1
X_058_ n__010_ n__020_ n__023_ VSS VSS VDDD VDDD n__025_ sky130_fd_sc_hd__maj3_1
X_059_ n__015_ n__016_ n__017_ VSS VSS VDDD VDDD n__026_ sky130_fd_sc_hd__maj3_1
X_060_ n__012_ n__014_ n__019_ VSS VSS VDDD VDDD n__027_ sky130_fd_sc_hd__maj3_1
X_061_ n__027_ VSS VSS VDDD VDDD n__028_ sky130_fd_sc_hd__clkinv_1
X_062_ n__026_ n__027_ VSS VSS VDDD VDDD n__029_ sky130_fd_sc_hd__xor2_1
X_063_ n__025_ n__029_ VSS VSS VDDD VDDD n_code_2 sky130_fd_sc_hd__xnor2_1
X_064_ n__025_ n__026_ n__028_ VSS VSS VDDD VDDD n_code_3 sky130_fd_sc_hd__maj3_1
X_065_ n__023_ n__024_ VSS VSS VDDD VDDD n_code_1 sky130_fd_sc_hd__xnor2_1
X_066_ n_cap_q_3 n__022_ VSS VSS VDDD VDDD n_code_0 sky130_fd_sc_hd__xnor2_1
X_067_ n_slot_0 n_slot_1 PARK VSS VSS VDDD VDDD n__001_ sky130_fd_sc_hd__nor3_1
X_068_ CLK n_en_cap_l VSS VSS VDDD VDDD n_gclk_cap sky130_fd_sc_hd__and2_0
X_069_ n_u_phases_nxt_0 n_slot_1 n_u_phases_primed VSS VSS VDDD VDDD n__002_ sky130_fd_sc_hd__and3_1
X_070_ CLK n_en_out_l VSS VSS VDDD VDDD n_gclk_out sky130_fd_sc_hd__and2_0
X_071_ n_u_phases_primed n_en_out VSS VSS VDDD VDDD n__003_ sky130_fd_sc_hd__or2_0
X_072_ CLK n__003_ n_u_phases_sync_q_1 VSS VSS VDDD VDDD n_u_phases_primed sky130_fd_sc_hd__dfrtp_1
X_073_ CLK n__030_ RST_N VSS VSS VDDD VDDD n_u_phases_sync_q_0 sky130_fd_sc_hd__dfrtp_1
X_074_ CLK n_u_phases_sync_q_0 RST_N VSS VSS VDDD VDDD n_u_phases_sync_q_1 sky130_fd_sc_hd__dfrtp_1
X_075_ CLK n_u_phases_nxt_0 n_u_phases_sync_q_1 VSS VSS VDDD VDDD n_slot_0 sky130_fd_sc_hd__dfrtp_1
X_076_ CLK n_u_phases_nxt_1 n_u_phases_sync_q_1 VSS VSS VDDD VDDD n_slot_1 sky130_fd_sc_hd__dfrtp_1
X_077_ CLK n__031_ n_u_phases_sync_q_1 VSS VSS VDDD VDDD PARK sky130_fd_sc_hd__dfstp_1
X_078_ CLK n__000_ n_u_phases_sync_q_1 VSS VSS VDDD VDDD AZR sky130_fd_sc_hd__dfstp_1
X_079_ CLK n_en_cap n_u_phases_sync_q_1 VSS VSS VDDD VDDD OOSR sky130_fd_sc_hd__dfrtp_1
X_080_ CLK n_slot_1 n_u_phases_sync_q_1 VSS VSS VDDD VDDD AMPR sky130_fd_sc_hd__dfrtp_1
X_081_ CLK n__001_ n_u_phases_sync_q_1 VSS VSS VDDD VDDD LATR sky130_fd_sc_hd__dfrtn_1
X_082_ CLK n__002_ n_u_phases_sync_q_1 VSS VSS VDDD VDDD DVALID sky130_fd_sc_hd__dfrtp_1
X_083_ n_en_cap CLK VSS VSS VDDD VDDD n_en_cap_l sky130_fd_sc_hd__dlxtn_1
X_084_ n_en_out CLK VSS VSS VDDD VDDD n_en_out_l sky130_fd_sc_hd__dlxtn_1
X_085_ n_gclk_cap D1 n_u_phases_sync_q_1 VSS VSS VDDD VDDD n_cap_q_1 sky130_fd_sc_hd__dfrtp_1
X_086_ n_gclk_cap D2 n_u_phases_sync_q_1 VSS VSS VDDD VDDD n_cap_q_2 sky130_fd_sc_hd__dfrtp_1
X_087_ n_gclk_cap D3 n_u_phases_sync_q_1 VSS VSS VDDD VDDD n_cap_q_3 sky130_fd_sc_hd__dfrtp_1
X_088_ n_gclk_cap D4 n_u_phases_sync_q_1 VSS VSS VDDD VDDD n_cap_q_4 sky130_fd_sc_hd__dfrtp_1
X_089_ n_gclk_cap D5 n_u_phases_sync_q_1 VSS VSS VDDD VDDD n_cap_q_5 sky130_fd_sc_hd__dfrtp_1
X_090_ n_gclk_cap D6 n_u_phases_sync_q_1 VSS VSS VDDD VDDD n_cap_q_6 sky130_fd_sc_hd__dfrtp_1
X_091_ n_gclk_cap D7 n_u_phases_sync_q_1 VSS VSS VDDD VDDD n_cap_q_7 sky130_fd_sc_hd__dfrtp_1
X_092_ n_gclk_cap D8 n_u_phases_sync_q_1 VSS VSS VDDD VDDD n_cap_q_8 sky130_fd_sc_hd__dfrtp_1
X_093_ n_gclk_cap D9 n_u_phases_sync_q_1 VSS VSS VDDD VDDD n_cap_q_9 sky130_fd_sc_hd__dfrtp_1
X_094_ n_gclk_cap D10 n_u_phases_sync_q_1 VSS VSS VDDD VDDD n_cap_q_10 sky130_fd_sc_hd__dfrtp_1
X_095_ n_gclk_cap D11 n_u_phases_sync_q_1 VSS VSS VDDD VDDD n_cap_q_11 sky130_fd_sc_hd__dfrtp_1
X_096_ n_gclk_cap D12 n_u_phases_sync_q_1 VSS VSS VDDD VDDD n_cap_q_12 sky130_fd_sc_hd__dfrtp_1
X_097_ n_gclk_cap D13 n_u_phases_sync_q_1 VSS VSS VDDD VDDD n_cap_q_13 sky130_fd_sc_hd__dfrtp_1
X_098_ n_gclk_cap D14 n_u_phases_sync_q_1 VSS VSS VDDD VDDD n_cap_q_14 sky130_fd_sc_hd__dfrtp_1
X_099_ n_gclk_cap D15 n_u_phases_sync_q_1 VSS VSS VDDD VDDD n_cap_q_15 sky130_fd_sc_hd__dfrtp_1
X_100_ n_gclk_out n_code_0 n_u_phases_sync_q_1 VSS VSS VDDD VDDD DOUT0 sky130_fd_sc_hd__dfrtp_1
X_101_ n_gclk_out n_code_1 n_u_phases_sync_q_1 VSS VSS VDDD VDDD DOUT1 sky130_fd_sc_hd__dfrtp_1
X_102_ n_gclk_out n_code_2 n_u_phases_sync_q_1 VSS VSS VDDD VDDD DOUT2 sky130_fd_sc_hd__dfrtp_1
X_103_ n_gclk_out n_code_3 n_u_phases_sync_q_1 VSS VSS VDDD VDDD DOUT3 sky130_fd_sc_hd__dfrtp_1
X_104_ VSS VSS VDDD VDDD n__030_ nc__104__LO sky130_fd_sc_hd__conb_1
X_105_ VSS VSS VDDD VDDD nc__105__HI n__031_ sky130_fd_sc_hd__conb_1
.ends adc_ctrl
