* The package of one channel: each supply pin through its bond wire and lead, 1 nH and 0.2 ohm,
* from the board, whose ground is node 0 (datasheet, section Supplies). VDDA and VSSA feed the
* quiet stages, VDDD and VSSD the switching ones, and SGND, the shaper's ground, also returns
* the arming pair (supply split note).
.subckt cfd_package VDDB VDDA VSSA VDDD VSSD SGND
Lvdda VDDB vdda_lead 1n
Rvdda vdda_lead VDDA 0.2
Lvssa 0 vssa_lead 1n
Rvssa vssa_lead VSSA 0.2
Lvddd VDDB vddd_lead 1n
Rvddd vddd_lead VDDD 0.2
Lvssd 0 vssd_lead 1n
Rvssd vssd_lead VSSD 0.2
Lsgnd 0 sgnd_lead 1n
Rsgnd sgnd_lead SGND 0.2
.ends cfd_package

* The supply bonds of a group of channels on a readout chip, each pair shared by the group
* (datasheet, section Bonding): the same 1 nH and 0.2 ohm a bond. Every channel keeps its own
* SGND bond, cfd_sgnd_bond.
.subckt cfd_shared_bonds VDDB VDDA VSSA VDDD VSSD
Lvdda VDDB vdda_lead 1n
Rvdda vdda_lead VDDA 0.2
Lvssa 0 vssa_lead 1n
Rvssa vssa_lead VSSA 0.2
Lvddd VDDB vddd_lead 1n
Rvddd vddd_lead VDDD 0.2
Lvssd 0 vssd_lead 1n
Rvssd vssd_lead VSSD 0.2
.ends cfd_shared_bonds

.subckt cfd_sgnd_bond SGND
Lsgnd 0 sgnd_lead 1n
Rsgnd sgnd_lead SGND 0.2
.ends cfd_sgnd_bond
