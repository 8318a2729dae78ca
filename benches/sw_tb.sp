sw_tb: the integrator switches tgl and tgs: on-resistance, settling time constants and off-leakage (DR-6)
* sky130A, schematic. Each switch sits between a bench source at the node voltage vx and a second source
* 5 mV above it (stacked in series, so the pair moves together in the DC sweep); the current through the
* 5 mV source gives the on-resistance. Gates from bench sources through 1 kOhm (no gate current at DC):
* on = c at vdd, cb at 0; off = c at 0, cb at vdd. Bodies: nfet vss, pfet vdd (the drivers' supply vddd).
* Run at every corner; ss_cold (1.62 V, 0 C) is the slow case, ff_hot (1.98 V, 70 C) the leaky one.
* Figures:
*   tgl_ron_max_kohm  worst on-resistance of tgl over vx = 0.45..1.35 V (the sampled inputs and references)
*   tgl_tau_count     time constants a 1 pF half of CS1 gets in a 1.9 us phase through it: 1.9 us / (R 1 pF)
*   tgs_ron_max_kohm  worst on-resistance of tgs over vx = 0.5..0.7 V (the summing node near vcmi, 0.6 V)
*   tgs_tau_count     1.9 us / (R 2.2 pF): CS1 (2 pF a side) plus the summing node's wiring and OTA gate
*   tau_count_min     the lesser of the two
*   tgs_pole_mhz      1 / (2 pi R 2.2 pF): where tgs's resistance starts to raise OTA1's phase-2 feedback
*                     factor; it should sit well above OTA1's 2 MHz unity gain
*   tgs_leak_pa       tgs off, its summing-node side at 0.6 V and the other side 0.1 V above or below:
*                     the larger |current| into the summing-node side (channel and junction), in pA
*   tgs_offset_uv     what that leakage does to the input-referred offset of integrator 1, per switch:
*                     I x 4 us / CI1 8.8 pF moves x1 each cycle, and a1 = CS1/CI1 refers it to the input,
*                     so u = I x 4 us / CS1 (2 pF)

vdd vdd 0 {vdd}
vcon con 0 {vdd}
vcoff coff 0 0
* tgl on
vla la 0 0.9
vlb lb la 5m
xl la lb lgc lgcb vdd 0 tgl
rl1 con lgc 1k
rl2 coff lgcb 1k
* tgs on
vsa sa 0 0.6
vsb sb sa 5m
xs sa sb sgc sgcb vdd 0 tgs
rs1 con sgc 1k
rs2 coff sgcb 1k
* tgs off: summing-node side kq at 0.6 V, other side kr at 0.6 V + vkd
vka kq 0 0.6
vkd kr kq 0.1
xk kq kr kgc kgcb vdd 0 tgs
rk1 coff kgc 1k
rk2 con kgcb 1k

.control
set noaskquit
dc vla 0.45 1.35 0.01
let rl = 5m/abs(i(vlb))
let rlmax = vecmax(rl)
set rlmax_s = $&rlmax
dc vsa 0.5 0.7 0.01
let rs = 5m/abs(i(vsb))
let rsmax = vecmax(rs)
set rsmax_s = $&rsmax
* (each analysis makes a new plot: scalars are carried over as variables)
* leakage: the current into the summing-node side kq is what vka supplies less what flows on to vkd
op
let ik1 = abs(i(vka) - i(vkd))
set ik1_s = $&ik1
alter vkd dc = -0.1
op
let ik2 = abs(i(vka) - i(vkd))
let ik1 = $ik1_s
let rlmax = $rlmax_s
let rsmax = $rsmax_s
let ik = ik1
if ik2 > ik1
  let ik = ik2
end
let rlk = rlmax/1e3
let rsk = rsmax/1e3
let ntl = 1.9e-6/(rlmax*1e-12)
let nts = 1.9e-6/(rsmax*2.2e-12)
let ntmin = ntl
if nts < ntl
  let ntmin = nts
end
let fp = 1/(2*3.14159265*rsmax*2.2e-12)/1e6
let ikpa = ik*1e12
let offuv = ik*4e-6/2e-12*1e6
echo "tgl_ron_max_kohm = $&rlk"
echo "tgl_tau_count = $&ntl"
echo "tgs_ron_max_kohm = $&rsk"
echo "tgs_tau_count = $&nts"
echo "tau_count_min = $&ntmin"
echo "tgs_pole_mhz = $&fp"
echo "tgs_leak_pa = $&ikpa"
echo "tgs_offset_uv = $&offuv"
.endc
.end
