* comp_guard.inc: time-step guard for every bench that holds the comparator (bench only; design review L-9).
* The comparator's +-1 mV decision grows from a few mV of imbalance on its internal nodes in the first ns
* after phc rises; at the top bench's first step (.tran 20n; now 100n) the solver's error on those nodes is of the same size
* (design review L-9: it rang by about 5 mV while both outputs fell) and decides instead of the input. This guard forces an
* analog time point every dt for tw after each rise of phc, and nothing elsewhere: an XSPICE gated
* ring oscillator whose events pass through a dac_bridge into a 1 MOhm resistor of its own. It senses
* phc through an adc_bridge (no load on the net) and drives nothing of the IP.
* Use: .include benches/comp_guard.inc, then one line: xguard <phc net> 0 comp_step_guard
* (in the top bench: xguard xdsm.phc vss comp_step_guard), with .options reltol=1e-4 (see
* circuits/comp.spice). Shown sufficient by benches/comp_tb.sp against benches/comp_fine_tb.sp (a 20 ps
* maximum step everywhere): same decisions, decide times within 0.01 ns, at tt, ss_cold and ff_hot;
* without the guard comp_tb inverts +-1 mV decisions. Cost: tw/dt = 80 events a cycle, two time points each.
.subckt comp_step_guard phc vss tw=8n dt=100p
ag_in [phc] [g_on] g_adc
.model g_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
* window: high from the phc rise for tw
ag_dly g_on g_late g_del
.model g_del d_buffer rise_delay={tw} fall_delay=1p
ag_inv g_late g_lateb g_inv
.model g_inv d_inverter rise_delay=1p fall_delay=1p
ag_win [g_on g_lateb] g_win g_and
.model g_and d_and rise_delay=1p fall_delay=1p
* gated ring: an event every 2 dt while g_win is high, parked high otherwise
ag_osc [g_win g_osc] g_osc g_nand
.model g_nand d_nand rise_delay={2*dt} fall_delay={2*dt}
* each event becomes two analog breakpoints (the bridge's edge start and end): one every dt
ag_out [g_osc] [g_a] g_dac
.model g_dac dac_bridge out_low=0 out_high=1 t_rise={dt} t_fall={dt}
rg g_a vss 1meg
.ends comp_step_guard
