* Menkap top cell

.subckt menkap vinp vinn vref clk pd code[9] code[8] code[7] code[6] code[5] code[4] code[3] code[2] code[1] code[0] valid VDD VSS

* ANALOG BLOCKS
xbias pd_buf ibias vcm VDD VSS bias
xswitch vinp vinn sample
+ bp_p[11] bp_p[10] bp_p[9] bp_p[8] bp_p[7] bp_p[6] bp_p[5] bp_p[4] bp_p[3] bp_p[2] bp_p[1] bp_p[0]
+ bp_n[11] bp_n[10] bp_n[9] bp_n[8] bp_n[7] bp_n[6] bp_n[5] bp_n[4] bp_n[3] bp_n[2] bp_n[1] bp_n[0]
+ VDD VSS sample_switch
xdac bp_p[11] bp_p[10] bp_p[9] bp_p[8] bp_p[7] bp_p[6] bp_p[5] bp_p[4] bp_p[3] bp_p[2] bp_p[1] bp_p[0]
+ bp_n[11] bp_n[10] bp_n[9] bp_n[8] bp_n[7] bp_n[6] bp_n[5] bp_n[4] bp_n[3] bp_n[2] bp_n[1] bp_n[0]
+ top_p top_n bridge_p bridge_n reset_top vcm VSS cdac
xdriver dac_p[10] dac_p[9] dac_p[8] dac_p[7] dac_p[6] dac_p[5] dac_p[4] dac_p[3] dac_p[2] dac_p[1] dac_p[0]
+ dac_n[10] dac_n[9] dac_n[8] dac_n[7] dac_n[6] dac_n[5] dac_n[4] dac_n[3] dac_n[2] dac_n[1] dac_n[0] drive
+ bp_p[11] bp_p[10] bp_p[9] bp_p[8] bp_p[7] bp_p[6] bp_p[5] bp_p[4] bp_p[3] bp_p[2] bp_p[1] bp_p[0]
+ bp_n[11] bp_n[10] bp_n[9] bp_n[8] bp_n[7] bp_n[6] bp_n[5] bp_n[4] bp_n[3] bp_n[2] bp_n[1] bp_n[0]
+ vref VDD VSS dac_driver
xcomparator top_p top_n strobe ibias outp outn VDD VSS comparator

* COMPARATOR OUTPUT INVERTERS
* outn through an inverter is comp_p, so comp_p is high when top_p is above top_n
xinv_p outn VSS VSS VDD VDD comp_p sky130_fd_sc_hd__inv_1
xinv_n outp VSS VSS VDD VDD comp_n sky130_fd_sc_hd__inv_1

* INPUT BUFFERS
xbuf_clk clk VSS VSS VDD VDD clk_buf sky130_fd_sc_hd__buf_2
xbuf_pd pd VSS VSS VDD VDD pd_buf sky130_fd_sc_hd__buf_2

* CONVERSION CONTROL
* The RTL runs in Icarus through d_cosim, and every crossing gets a 100 ps edge.
abridge_in [clk_buf pd_buf comp_p comp_n] [d_clk d_pd d_comp_p d_comp_n] to_logic
alogic [d_clk d_pd d_comp_p d_comp_n]
+ [d_sample d_reset_top d_strobe d_drive
+ d_dac_p10 d_dac_p9 d_dac_p8 d_dac_p7 d_dac_p6 d_dac_p5 d_dac_p4 d_dac_p3 d_dac_p2 d_dac_p1 d_dac_p0
+ d_dac_n10 d_dac_n9 d_dac_n8 d_dac_n7 d_dac_n6 d_dac_n5 d_dac_n4 d_dac_n3 d_dac_n2 d_dac_n1 d_dac_n0
+ d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid] sar_logic
abridge_out [d_sample d_reset_top d_strobe d_drive
+ d_dac_p10 d_dac_p9 d_dac_p8 d_dac_p7 d_dac_p6 d_dac_p5 d_dac_p4 d_dac_p3 d_dac_p2 d_dac_p1 d_dac_p0
+ d_dac_n10 d_dac_n9 d_dac_n8 d_dac_n7 d_dac_n6 d_dac_n5 d_dac_n4 d_dac_n3 d_dac_n2 d_dac_n1 d_dac_n0
+ d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid]
+ [l_sample l_reset_top l_strobe l_drive
+ l_dac_p10 l_dac_p9 l_dac_p8 l_dac_p7 l_dac_p6 l_dac_p5 l_dac_p4 l_dac_p3 l_dac_p2 l_dac_p1 l_dac_p0
+ l_dac_n10 l_dac_n9 l_dac_n8 l_dac_n7 l_dac_n6 l_dac_n5 l_dac_n4 l_dac_n3 l_dac_n2 l_dac_n1 l_dac_n0
+ l_code9 l_code8 l_code7 l_code6 l_code5 l_code4 l_code3 l_code2 l_code1 l_code0 l_valid] to_analog
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_logic.vvp"]

* OUTPUT BUFFERS
xbuf_sample l_sample VSS VSS VDD VDD sample sky130_fd_sc_hd__buf_2
xbuf_reset l_reset_top VSS VSS VDD VDD reset_top sky130_fd_sc_hd__buf_2
xbuf_strobe l_strobe VSS VSS VDD VDD strobe sky130_fd_sc_hd__buf_2
xbuf_drive l_drive VSS VSS VDD VDD drive sky130_fd_sc_hd__buf_2
xbuf_dac_p10 l_dac_p10 VSS VSS VDD VDD dac_p[10] sky130_fd_sc_hd__buf_2
xbuf_dac_p9 l_dac_p9 VSS VSS VDD VDD dac_p[9] sky130_fd_sc_hd__buf_2
xbuf_dac_p8 l_dac_p8 VSS VSS VDD VDD dac_p[8] sky130_fd_sc_hd__buf_2
xbuf_dac_p7 l_dac_p7 VSS VSS VDD VDD dac_p[7] sky130_fd_sc_hd__buf_2
xbuf_dac_p6 l_dac_p6 VSS VSS VDD VDD dac_p[6] sky130_fd_sc_hd__buf_2
xbuf_dac_p5 l_dac_p5 VSS VSS VDD VDD dac_p[5] sky130_fd_sc_hd__buf_2
xbuf_dac_p4 l_dac_p4 VSS VSS VDD VDD dac_p[4] sky130_fd_sc_hd__buf_2
xbuf_dac_p3 l_dac_p3 VSS VSS VDD VDD dac_p[3] sky130_fd_sc_hd__buf_2
xbuf_dac_p2 l_dac_p2 VSS VSS VDD VDD dac_p[2] sky130_fd_sc_hd__buf_2
xbuf_dac_p1 l_dac_p1 VSS VSS VDD VDD dac_p[1] sky130_fd_sc_hd__buf_2
xbuf_dac_p0 l_dac_p0 VSS VSS VDD VDD dac_p[0] sky130_fd_sc_hd__buf_2
xbuf_dac_n10 l_dac_n10 VSS VSS VDD VDD dac_n[10] sky130_fd_sc_hd__buf_2
xbuf_dac_n9 l_dac_n9 VSS VSS VDD VDD dac_n[9] sky130_fd_sc_hd__buf_2
xbuf_dac_n8 l_dac_n8 VSS VSS VDD VDD dac_n[8] sky130_fd_sc_hd__buf_2
xbuf_dac_n7 l_dac_n7 VSS VSS VDD VDD dac_n[7] sky130_fd_sc_hd__buf_2
xbuf_dac_n6 l_dac_n6 VSS VSS VDD VDD dac_n[6] sky130_fd_sc_hd__buf_2
xbuf_dac_n5 l_dac_n5 VSS VSS VDD VDD dac_n[5] sky130_fd_sc_hd__buf_2
xbuf_dac_n4 l_dac_n4 VSS VSS VDD VDD dac_n[4] sky130_fd_sc_hd__buf_2
xbuf_dac_n3 l_dac_n3 VSS VSS VDD VDD dac_n[3] sky130_fd_sc_hd__buf_2
xbuf_dac_n2 l_dac_n2 VSS VSS VDD VDD dac_n[2] sky130_fd_sc_hd__buf_2
xbuf_dac_n1 l_dac_n1 VSS VSS VDD VDD dac_n[1] sky130_fd_sc_hd__buf_2
xbuf_dac_n0 l_dac_n0 VSS VSS VDD VDD dac_n[0] sky130_fd_sc_hd__buf_2
xbuf_code9 l_code9 VSS VSS VDD VDD code[9] sky130_fd_sc_hd__buf_2
xbuf_code8 l_code8 VSS VSS VDD VDD code[8] sky130_fd_sc_hd__buf_2
xbuf_code7 l_code7 VSS VSS VDD VDD code[7] sky130_fd_sc_hd__buf_2
xbuf_code6 l_code6 VSS VSS VDD VDD code[6] sky130_fd_sc_hd__buf_2
xbuf_code5 l_code5 VSS VSS VDD VDD code[5] sky130_fd_sc_hd__buf_2
xbuf_code4 l_code4 VSS VSS VDD VDD code[4] sky130_fd_sc_hd__buf_2
xbuf_code3 l_code3 VSS VSS VDD VDD code[3] sky130_fd_sc_hd__buf_2
xbuf_code2 l_code2 VSS VSS VDD VDD code[2] sky130_fd_sc_hd__buf_2
xbuf_code1 l_code1 VSS VSS VDD VDD code[1] sky130_fd_sc_hd__buf_2
xbuf_code0 l_code0 VSS VSS VDD VDD code[0] sky130_fd_sc_hd__buf_2
xbuf_valid l_valid VSS VSS VDD VDD valid sky130_fd_sc_hd__buf_2

* WIRE ESTIMATES
* The array (with its resets), the comparator, the drivers and the bias cell are drawn, and their
* extractions hold their own wiring. The runs between cells keep estimates at 0.1 fF/um, for this
* placement: the comparator on the axis straight over the array's top-plate pins (5 um), the drivers
* abutting the array's bottom-plate pins, the input switches 15 um further down under the drivers, and
* the bias cell over the P half's MSB block, 2 um left of the comparator, so that its vcm pin is 80 um
* from the array's vcm pin on the axis and its ibias pin 90 um from the comparator's. The bridge nodes
* leave the array only as probes.
cw_top_p top_p VSS 0.5f
cw_top_n top_n VSS 0.5f
cw_bp_p0 bp_p[0] VSS 1.5f
cw_bp_p1 bp_p[1] VSS 1.5f
cw_bp_p2 bp_p[2] VSS 1.5f
cw_bp_p3 bp_p[3] VSS 1.5f
cw_bp_p4 bp_p[4] VSS 1.5f
cw_bp_p5 bp_p[5] VSS 1.5f
cw_bp_p6 bp_p[6] VSS 1.5f
cw_bp_p7 bp_p[7] VSS 1.5f
cw_bp_p8 bp_p[8] VSS 1.5f
cw_bp_p9 bp_p[9] VSS 1.5f
cw_bp_p10 bp_p[10] VSS 1.5f
cw_bp_p11 bp_p[11] VSS 1.5f
cw_bp_n0 bp_n[0] VSS 1.5f
cw_bp_n1 bp_n[1] VSS 1.5f
cw_bp_n2 bp_n[2] VSS 1.5f
cw_bp_n3 bp_n[3] VSS 1.5f
cw_bp_n4 bp_n[4] VSS 1.5f
cw_bp_n5 bp_n[5] VSS 1.5f
cw_bp_n6 bp_n[6] VSS 1.5f
cw_bp_n7 bp_n[7] VSS 1.5f
cw_bp_n8 bp_n[8] VSS 1.5f
cw_bp_n9 bp_n[9] VSS 1.5f
cw_bp_n10 bp_n[10] VSS 1.5f
cw_bp_n11 bp_n[11] VSS 1.5f
cw_vcm vcm VSS 8f
cw_ibias ibias VSS 9f
cw_outp outp VSS 5f
cw_outn outn VSS 5f
cw_strobe strobe VSS 15f
cw_sample sample VSS 30f
cw_reset reset_top VSS 20f
cw_drive drive VSS 30f

.ends menkap
