* A pad as Magic's ext2spice writes it with scale on: two diodes of each kind, the bond pad's
* metal joined to the core side by a metal resistor, and a floating fragment of metal 5
.option scale=5m

R0 P_CORE P_PAD sky130_fd_pr__res_generic_m5 w=1000 l=20
X0 VSSIO P_CORE sky130_fd_pr__diode_pw2nd_11v0 perim=20400 area=2e+06
X1 VSSIO P_CORE sky130_fd_pr__diode_pw2nd_11v0 perim=10200
+ area=1e+06
X2 P_CORE VDDIO sky130_fd_pr__diode_pd2nw_11v0 perim=8000 area=4e+06
X3 P_PAD VDDIO sky130_fd_pr__diode_pd2nw_11v0 perim=8000 area=4e+06
C0 P_CORE VDDIO 0.3p
C1 P_PAD VDDIO 20f
C2 P_CORE VSSIO 250f
C3 P_CORE VSSA 10f
C4 VCCD P_PAD 5f
C5 P_CORE P_PAD 51f
C6 pad_0/m5_10_20# P_CORE 3f
C7 pad_0/m5_10_20# VSSIO 6f
C8 VDDIO VSSIO 1.2p
.end
