* gurla_diff top: board, bonds, differential core, drawn gate and load coils attached
* vsschip is the chip's ground, brought out so that a bench returns the on-chip mixer's inputs to it

.include coils.sp
.include gurla_diff_match.sp

.subckt gurla_diff rfinp rfinn rfoutp rfoutn mode iref vdd vss vsschip lsrc=0.5n lreturn=0.5n lsupply=1n
xboard rfinp rfinn inap inan inmp inmn srcp srcn vddchip vsschip vdd vss gurla_diff_match lsrc={lsrc} lreturn={lreturn} lsupply={lsupply}
xcore inap inan inmp inmn gatep gaten srcp srcn outp outn rfoutp rfoutn mode iref vddchip vsschip gurla_diff_core

* drawn gate coils (cells/gurla_dg.sp), la on the ladder, lb on m1's gate
xdgp inmp gatep vsschip gurla_dg
xdgn inmn gaten vsschip gurla_dg

* drawn load coils (cells/gurla_ld.sp), la on the drain side, lb on the chip's supply
xldp outp vddchip vsschip gurla_ld
xldn outn vddchip vsschip gurla_ld
.ends gurla_diff
