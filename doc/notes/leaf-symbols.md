# Leaf symbols and the .subckt order

Every leaf schematic in xschem/ has a symbol beside it, so that a designer can place the cell in another schematic. The symbols are written by xschem/symbols.py from the schematic's ipin, opin and iopin lines. Each pin takes its direction from that line, and the pin boxes come in the order in which the pins appear in the schematic, which is the order of the leaf's .subckt line. Inputs are drawn on the left, outputs on the right, VDD on top and VSS at the bottom. An inout pin that carries the cell's result (the ladder's OUT, the divider's FRAC, the test switches' FRAC and DEL, the DAC's TRP and TRN) is drawn on the right, and every other inout pin on the left.

## Hazard

xschem 3.4.7 takes the .subckt pin order of the top cell from a symbol of the same name beside its schematic, when there is one, and not from the schematic. This was seen on copies of xschem/cfd_delay.sch and its symbol of commit 25355f7 in a scratch folder, netlisted with the Makefile's xschem command and `-l` for the log:

| Symbol beside cfd_delay.sch | .subckt line | xschem exit code |
|---|---|---|
| none | `cfd_delay A Y VDD VSS` | 0 |
| pins in schematic order | `cfd_delay A Y VDD VSS` | 0 |
| A and Y swapped in the file | `cfd_delay Y A VDD VSS` | 0 |
| pin A removed | `cfd_delay Y VDD VSS`, and "schematic pin: A not in symbol" in the log | 10 |

The SPICE levels in spice/ call the leaves by position, so a symbol whose pins were moved in the file would rewire the channel with no message and no failed rule. A missing pin at least makes xschem exit non-zero, which stops the netlist rule. Note also that the netlist rule does not list the symbol as a prerequisite, so a changed symbol reaches build/xschem only when the schematic is newer than the netlist or the netlist is removed.

## Checks

tests/test_symbols.py netlists every leaf schematic alone in a scratch folder, with no symbol beside it, and takes that .subckt line as the reference. It then places every symbol in a scratch schematic with each pin on a net of its own name, netlists it, and fails on an instance whose pins are missing, extra, reordered or of another direction than the schematic's. It also fails when a netlist in build/xschem has another .subckt order than the schematic alone, and when a committed symbol differs from the generator's output. The planted faults symbol_pin_missing (TEST dropped from cfd_latch), symbol_pins_swapped (INP and INN of cfd_zcc_pre exchanged in the file) and symbol_pin_direction (Y of cfd_delay made an input) are applied to a copy of the symbols, and the test asserts that each is caught on its cell alone. With the symbols in place, the fourteen netlists that `make netlists` writes are byte for byte those written without them.
