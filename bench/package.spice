* The package of one channel: each supply pin through its bond wire and lead, 1 nH and 0.2 ohm,
* from the board, whose ground is node 0 (datasheet, section Supplies). SGND is the shaper's
* ground, which also returns the arming pair.
.subckt cfd_package VDDB VDD VSS SGND
Lvdd VDDB vdd_lead 1n
Rvdd vdd_lead VDD 0.2
Lvss 0 vss_lead 1n
Rvss vss_lead VSS 0.2
Lsgnd 0 sgnd_lead 1n
Rsgnd sgnd_lead SGND 0.2
.ends cfd_package
