# Supply current of each block

The datasheet's table of block currents (section Supplies) comes from bench/currents.sp, which is the supply bench with every leaf's VDD pin through a 0 V source of its own. python3 -m cfdmeas.currents channel writes the probed copy of the channel's levels, build/bench/currents_channel.spice, from spice/cfd_channel.spice, cfd_shaper.spice, cfd_zcc.spice and cfd_arm.spice, and gives a source to every instance of a leaf cell that has a VDD pin, so a leaf added or renamed in those levels is probed with no change to the bench. The same file holds the .save and the control lines that write the probes to blocks.dat, and a line that names each probe for the table.

`make currents` runs the bench at tt, ss_cold and ff_hot and at tt with VDD at 1.71 and 1.89 V (`--at vdd=...`), then python3 -m cfdmeas.currents table writes the table between its markers in doc/datasheet.md, with the commit under it. The bench runs outside CI, through bench/currents.toml, which includes signoff/cfd.toml.

- The current is the mean over 2 to 3 µs after the supply ramp, as in the supply bench, with code 32 on TRIM and TEST low. A transient is used because an operating point can leave the latch metastable.
- The sum of the blocks equals the current of the VDD pin within 0.1 µA at every corner, so no current reaches VDD by another path.
- The ladder and the divider have no VDD pin. The arming preamplifier returns its current to SGND, and its VDD figure is the current that it draws.
- The logic runs in Verilator behind ideal XSPICE bridges, which draw nothing from VDD, so its row reads zero. The delay, the latch and the test switches are static CMOS at rest and read 1 µA or less.
- The VDD figures at rest hold no switching. ZC's toggles at rest with the chip's own noise add 22 to 64 µA (ZCC chatter note).

## The references' guard

The supply bench reports no current unless each reference's probe is within 20 % of its typical value. Its row stands at tt, and at ss_cold the first stage's tail probe reads 7.5 µA against 10 µA, so the first run of the current bench gave no figure there. The guard is there to reject a reference that did not start, which reads near zero, so the current bench allows 50 %.

## CPU time

`make currents` took 81.9 s of wall time and 89.3 s of user CPU time for its five runs at two jobs on commit 844ef1e, on the machine of the noise levels note.
