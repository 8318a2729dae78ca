seq_cosim_tb: the sequencer co-simulated in Icarus, its outputs through kit buffers on vddd
* rtl/seq.sv through d_cosim (benches/seq_cosim.inc; build/seq.vvp from `make build`), from reset with
* test_en high and 64-cycle windows. The sequencer's clock clk_seq stands for ph2: it rises at
* 2 us + k 4 us; rst_n is released at 11 us, so edge 1 is at 14 us and cycle n starts at
* 14 us + (n - 1) 4 us. Schedule (rtl/seq.sv): irst cycles 1..16, windows 21..84, 91..154, 161..224,
* counts shifted in 85..97, 155..167, 225..237, done from 238.
* dout changes at the falling edge of clk_seq (as the comparator's latch does at the end of phase 2)
* and is high in cycles 1..36 and 123..208, so the windows count exactly 16, 32 and 48; a window
* one cycle early or late would count 17, 33 or 49.
* The deck writes sdv, sdo and the tester's clock clk_read, which rises at the start of phase 1 (the
* falling edges of clk_seq); the post script (scripts/top_post.py seq_cosim_sdo.txt --err-name
* cosim_count_err) reads the counts framed by sdv alone and prints count_m, count_s, count_p and
* cosim_count_err = worst |count - 16/32/48|. The deck prints irst_cycles (cycles from edge 1 to irst
* falling: 16, DR-7), sdv_last_cycle (237), done_cycle (238), the sel code of each window (3, 1, 2),
* out_delay_ns (clk_seq's edge 85 to sdv at vddd/2: bridges, d_cosim and the kit buffer) and
* buf_delay_ns (the kit buffer alone, its input edge 5 ns, 50 fF load).

.include seq_cosim.inc

vddd vddd 0 {vdd}
vvss vss 0 0

* Bench sources through 1 kOhm with 10 ns edges.
vclk clk_src 0 pulse(0 {vdd} 2u 10n 10n 1.99u 4u)
rclk clk_src clk_seq 1k
vrst rst_src 0 pwl(0 0 11u 0 11.01u {vdd})
rrst rst_src rst_n 1k
vten ten_src 0 pwl(0 0 1u 0 1.01u {vdd})
rten ten_src test_en 1k
rwl win_long vss 1k
* dout for cycle n changes at 12 us + (n - 1) 4 us: high from 8 us (before edge 1) to 156 us
* (cycle 37) and from 500 us (cycle 123) to 844 us (cycle 209)
vdout dout_src 0 pwl(0 0 8u 0 8.01u {vdd} 156u {vdd} 156.01u 0 500u 0 500.01u {vdd} 844u {vdd} 844.01u 0)
rdout dout_src dout 1k
* the tester's clock: rises at the falling edges of clk_seq (4 us + k 4 us)
vread clk_read 0 pulse(0 {vdd} 4u 10n 10n 1.99u 4u)

* Estimated wire loads: 20 fF on each input net, 50 fF on each output (wire and switch gates).
cw_clk clk_seq 0 20f
cw_rst rst_n 0 20f
cw_ten test_en 0 20f
cw_wl win_long 0 20f
cw_dout dout 0 20f
cw_sel1 sel1 0 50f
cw_sel0 sel0 0 50f
cw_irst irst 0 50f
cw_sdo sdo 0 50f
cw_sdv sdv 0 50f
cw_done done 0 50f

.control
save v(sdv) v(sdo) v(clk_read) v(clk_seq) v(seq_a_sdv) v(done) v(irst) v(sel1) v(sel0) v(vddd)
* to the tester's read in cycle 238 (964 us), which sees sdv low after count 3
tran 20n 966u
wrdata seq_cosim_sdo.txt v(sdv) v(sdo) v(clk_read)
let vth = v(vddd)[0] / 2
* irst falls at edge 17 (78 us); sel = 11 over window 1, 01 over window 2, 10 over window 3
meas tran t_irst when v(irst)=$&vth fall=1
meas tran s1_w1 find v(sel1) at=50u
meas tran s0_w1 find v(sel0) at=50u
meas tran s1_w2 find v(sel1) at=400u
meas tran s0_w2 find v(sel0) at=400u
meas tran s1_w3 find v(sel1) at=700u
meas tran s0_w3 find v(sel0) at=700u
* done rises, and sdv falls for the third time, at the edge that starts cycle 238 (962 us)
meas tran t_done when v(done)=$&vth rise=1
meas tran t_sdv_end when v(sdv)=$&vth fall=3
* the first rise of sdv: count 1's first bit, at edge 85 (clk_seq's rise 88, 350 us)
meas tran t_clk85 when v(clk_seq)=$&vth rise=88
meas tran t_sdv_a when v(seq_a_sdv)=$&vth rise=1
meas tran t_sdv_rise when v(sdv)=$&vth rise=1
let out_delay_ns = (t_sdv_rise - t_clk85) * 1e9
let buf_delay_ns = (t_sdv_rise - t_sdv_a) * 1e9
let irst_cycles = floor((t_irst - 14e-6) / 4e-6)
let done_cycle = floor((t_done - 14e-6) / 4e-6) + 1
let sdv_last_cycle = floor((t_sdv_end - 14e-6) / 4e-6)
* sel code of each window, sel1 sel0 read as a binary number: 3, 1, 2
let sel_w1 = 2 * (s1_w1 gt vth) + (s0_w1 gt vth)
let sel_w2 = 2 * (s1_w2 gt vth) + (s0_w2 gt vth)
let sel_w3 = 2 * (s1_w3 gt vth) + (s0_w3 gt vth)
print irst_cycles done_cycle sdv_last_cycle sel_w1 sel_w2 sel_w3 out_delay_ns buf_delay_ns
.endc
.end
