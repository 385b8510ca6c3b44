# Two gain stages placed as subcells with the wires between them on metal4, for the
# core netlist tools (build/core_pair/cfd_pair.gds)
set out_file build/core_pair/cfd_pair.gds
set step 70.0          ;# second stage to the right of the first

source layout/device_procs.tcl

gds read build/layout/cfd_gain.gds
load cfd_pair
units microns
drc off
snap internal

# STAGES
box 0 0 0 0
getcell cfd_gain child 0 0 parent 0 0
identify xzcc_xg1
getcell cfd_gain child 0 0 parent $step 0
identify xzcc_xg2

# WIRES
# OUTP of the first stage to INP of the second, OUTN to INN
proc wire {name x0 y0 x1 y1 bottom} {
    contacts $x0 $y0 0.4 0.4 3 4
    draw m4 [expr {$x0 - 0.3}] [expr {$y0 - 0.3}] [expr {$x1 + 0.3}] [expr {$y0 + 0.3}]
    draw m4 [expr {$x1 - 0.3}] [expr {min($y0, $y1) - 0.3}] [expr {$x1 + 0.3}] [expr {max($y0, $y1) + 0.3}]
    contacts $x1 $y1 0.4 0.4 $bottom 4
    box [on_grid [expr {$x1 - 0.3}]] [on_grid [expr {$y0 - 0.3}]] [on_grid [expr {$x1 + 0.3}]] [on_grid [expr {$y0 + 0.3}]]
    label $name center m4
}
wire xzcc_o2p -30.07 34.25 [expr {$step + 20.0}] 18.35 2
wire xzcc_o2n -27.07 29.25 [expr {$step + 15.0}] 14.4 2

# SUPPLIES AND BIAS
foreach y {53.19 0.3} {
    contacts -1.5 $y 0.4 0.4 1 4
    contacts [expr {$step - 1.5}] $y 0.4 0.4 1 4
    draw m4 -1.8 [expr {$y - 0.3}] [expr {$step - 1.2}] [expr {$y + 0.3}]
}
draw m2 -0.25 57.0 [expr {$step + 0.25}] 58.5

# PORTS
port_pin INP m2 28.87 18.1 29.87 18.6
port_pin INN m2 28.87 14.15 29.87 14.65
port_pin OUTP m3 [expr {$step - 30.37}] 34.0 [expr {$step - 29.77}] 34.5
port_pin OUTN m3 [expr {$step - 27.37}] 29.0 [expr {$step - 26.77}] 29.5
port_pin VBG m2 -0.25 58.0 0.25 58.5
port_pin VDD m4 10.0 52.89 11.0 53.49
port_pin VSS m4 10.0 0.0 11.0 0.6

select top cell
gds write $out_file
lef write [file rootname $out_file].lef -hide
quit -noprompt
