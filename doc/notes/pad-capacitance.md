# Analog pad at IN and VBL

On a readout chip IN and VBL each come in through the kit's analog pad with ESD, sky130_ef_io__analog_esd_pad, because the core has no protection of its own. Every channel bench now carries that pad at IN and at VBL, on the die side of the source's 50 Ω, as the subcircuit cfd_pad. cfd_pad is built from Magic's extraction of the kit's own layout of the pad (`make pad`, part of `make all`), so its diodes and its wiring capacitance are the drawn ones and no value is typed in.

The kit's netlist of the pad cannot be used. It gives each diode as area=5e+13 with pj=1.02e+08, 1e12 times its area in µm², and the kit's 11 V diode subcircuits take area and perim in µm² and µm, so that netlist conducts kiloamperes at 0.6 V.

## Extraction

layout/pad_extract.tcl runs in build/pad with the kit's sky130A.magicrc, as the layout rules of the Makefile do. It loads the pad from the kit's sky130_fd_io mag folder, extracts it, and writes a flat netlist with `ext2spice scale on`, `cthresh 0` and `hierarchy off`. With scale on, Magic writes `.option scale=5m` and each diode as area=2e+06 and perim=20400 in units of 0.005 µm, which is 50 µm² and 102 µm. Without it the same command writes area=5e+13 and perim=1.02e+08, the kit's own figures, so the generator fails on a netlist that has no `.option scale`. Magic reports 30 errors, all at one floating fragment of metal 5 inside the bond pad's cell. That fragment holds 1.9 fF to the pad and none to any rail, so it adds nothing in series.

cfdmeas/pad.py reads the flat netlist into build/pad/cfd_pad.spice. It joins P_CORE and P_PAD across the pad's metal 5 resistor, merges the diodes by kind, and sums the pad node's capacitance to each rail. It fails on any other device, on a diode that does not run from the pad to VDDIO or VSSIO, and on a netlist with no diode. tests/test_pad.py checks it on a small netlist in tests/cases/pad_extracted.spice and checks that every channel bench has a pad on every IN and VBL.

| Part | Count | Area | Perimeter | Other end |
|---|---|---|---|---|
| sky130_fd_pr__diode_pw2nd_11v0 | 5 | 50 µm² each, 250 µm² in all | 102 µm each, 510 µm in all | anode on VSSIO |
| sky130_fd_pr__diode_pd2nw_11v0 | 5 | 50 µm² each, 250 µm² in all | 102 µm each, 510 µm in all | cathode on VDDIO |

The pad node's wiring holds 848 fF: 359 fF to VDDIO, 347 fF to VSSIO and 142 fF to the ring's other rails (VDDIO_Q 24, VSSA 21, VSSIO_Q 17, VCCHIB 16, VSSD 14, VCCD 14, VDDA 11, VSWITCH 11, AMUXBUS_A and AMUXBUS_B 8 fF each). Those VDDA, VSSA and VSSD are the IO ring's rails, not the channel's pins.

## The IO ring's supplies

The diodes return to the pad's own VDDIO and VSSIO, which on a readout chip are the IO ring's supplies. We assume VDDIO at 3.3 V and VSSIO on the board's ground, both ideal sources (bench/pad.spice), and take the ring's other rails as AC grounds, so their 142 fF go to VSSIO. Their bonds are left out. With VDDIO at 1.8 V the pad reads 1.247 pF at tt in place of 1.217 pF, because the diodes to VDDIO are then less reverse biased.

## Capacitance

bench/pad.sp holds the pad alone on a source and reads its small-signal capacitance at 10 MHz from 0.6 V down to 0.1 V, the bottom of a 500 mV pulse on IN, with the kit's diode models at each corner.

| Corner | at 0.6 V | at 0.1 V | over the swing |
|---|---|---|---|
| tt | 1.217 pF | 1.238 pF | +1.8 % |
| ss_cold | 1.252 pF | 1.275 pF | +1.8 % |
| ff_hot | 1.175 pF | 1.195 pF | +1.7 % |

Of the 1.217 pF at tt, 0.848 pF is wiring and 0.368 pF the diodes (0.220 pF to VSSIO at 0.6 V of reverse bias, 0.149 pF to VDDIO at 2.7 V). VBL swings only from 0.6 V to 0.517 V, so its pad moves less.

## Diodes in the benches

A fixed capacitor would follow the swing within 1.8 %, but its value moves from −3.4 % to +2.9 % of tt over the corners, which a fixed value cannot follow unless every bench holds a value for each corner. The benches therefore carry the extracted diodes themselves, with the wiring as two linear capacitors, and the kit's models give each corner and temperature. The five diodes of each kind are one device of the summed area and perimeter, which gives the same capacitance as five separate devices to the printed digit at 0.6 V and 0.1 V at tt and ff_hot.

cfd_pad passes rs_int=0 to both diodes. The kit's 11 V diode subcircuits hold a series resistance of 981e-12 Ω (pw2nd) and 600e-12 Ω (pd2nw) that ngspice divides by the area, a few picoohms here, and its inner node stalled the channel bench's transient: the first channel run at tt with the pad had used more than 9 min of CPU time inside the search when it was stopped, against 47 s without the pad. With rs_int=0, which the kit's own ESD diode variants pass as well, `showmod` reads rs = 0 and the run takes its usual time.

The pad costs little. Four channel runs at tt without the pad took 37.1 to 47.2 s of user CPU time (`time signoff sim signoff/cfd.toml channel --corner tt -j 1`) and three with it 38.2 to 44.7 s, on a machine shared with other work, so the difference is within the spread. The search and the sweep take 2519 and 6367 time points with the pad against 2335 and 5957 without it, 7 % more.
