* seq_cosim.inc: the test sequencer rtl/seq.sv, co-simulated in Icarus through ngspice's d_cosim,
* for the transistor-level benches. .include it in a deck that defines vddd and vss.
*   analog inputs:  clk_seq rst_n test_en win_long dout  (0 .. vddd logic levels)
*   analog outputs: sel1 sel0 irst sdo sdv done          (kit sky130_fd_sc_hd__buf_2 on vddd)
* The Verilog is compiled beforehand, into the project's build folder:
*   iverilog -g2012 -o build/seq.vvp rtl/seq.sv        (make build/seq.vvp)
* For a deck, signoff links the file into the run's folder and puts that link's relative name in place of
* the path below; a command bench (benches/top.py) links it as ./seq.vvp itself. ngspice lower-cases
* deck lines, so an absolute path with a capital letter in it would lose the sequencer.
* d_cosim maps its one input vector onto the module's inputs in declaration order
* (clk rst_n test_en win_long dout) and its one output vector onto the outputs, most significant
* bit first (sel[1] sel[0] irst sdo sdv done).

* Inputs: one threshold at mid-supply (no unknown band, so a slow edge is one event, never
* 0->x->1, which Verilog would take for two rising edges). The same 0.5 ns on every input (the
* order of clk and dout at the edge is what matters: dout changes half a cycle from it).
aseq_in [clk_seq rst_n test_en win_long dout] [seq_d_clk seq_d_rstn seq_d_ten seq_d_wl seq_d_dout] seq_adc
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.5n fall_delay=0.5n

* The sequencer. delay: its clock-to-output, set apart from XSPICE's 1 ns default; a tester reads
* the outputs half a cycle (2 us) after the edge, so the value only has to be far below that.
aseq [seq_d_clk seq_d_rstn seq_d_ten seq_d_wl seq_d_dout] [seq_d_sel1 seq_d_sel0 seq_d_irst seq_d_sdo seq_d_sdv seq_d_done] seq_vlog
.model seq_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"] delay=2n

* Outputs: 5 ns edges into the kit buffers (slower than a kit flip-flop's output, so the buffers see
* no unrealistically sharp input), which drive the analog blocks with real transistors. The whole
* path from the clock's edge to sdv at vddd/2 is printed by benches/seq_cosim_tb.sp (out_delay_ns).
aseq_out [seq_d_sel1 seq_d_sel0 seq_d_irst seq_d_sdo seq_d_sdv seq_d_done] [seq_a_sel1 seq_a_sel0 seq_a_irst seq_a_sdo seq_a_sdv seq_a_done] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n

xseq_buf_sel1 seq_a_sel1 vss vss vddd vddd sel1 sky130_fd_sc_hd__buf_2
xseq_buf_sel0 seq_a_sel0 vss vss vddd vddd sel0 sky130_fd_sc_hd__buf_2
xseq_buf_irst seq_a_irst vss vss vddd vddd irst sky130_fd_sc_hd__buf_2
xseq_buf_sdo  seq_a_sdo  vss vss vddd vddd sdo  sky130_fd_sc_hd__buf_2
xseq_buf_sdv  seq_a_sdv  vss vss vddd vddd sdv  sky130_fd_sc_hd__buf_2
xseq_buf_done seq_a_done vss vss vddd vddd done sky130_fd_sc_hd__buf_2
