# lagoon_dsm

lagoon_dsm is a second-order, single-bit, discrete-time delta-sigma modulator IP on SKY130 (sky130A, 1.8 V
devices, cap_mim_m3_1) for the cardiac sensing channel of a pacemaker chip: 500 Hz band, 250 kHz clock
(oversampling ratio 250), a target of at least 72 dB peak SNDR on under 10 uW, and a production test mode
(sequencer, offset and gain counts, offset trim). It follows "A 2.1 uW 80 dB SNR DT delta-sigma modulator
for medical implant devices in 65 nm CMOS" (Fazli Yeknami and Alvandpour, 2013), sections 2 to 3.4: a
two-stage load-compensated OTA with no Miller capacitor.

The project is being built; signoff/pending lists every row not met and every part not built yet.

## Set-up

Two commands, on a machine with ngspice, Icarus Verilog, the sky130A kit under PDK_ROOT and `signoff`:

    make sim     # the whole modulator on transistors at the typical corner: counts and power
    make test    # builds from source, unit tests, tcltest, logic bench, then signoff run on each configuration

`signoff` is a tool this project needs: it is the project's sign-off. Only a last line of SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.
