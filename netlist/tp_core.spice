* tp_core: the PTAT generator of tareperiod, hand-written above its two xschem leaves.
*   tp_ptat  - Q1 (1 npn13G2) at node A, Q2 (4 npn13G2) behind R at node B, 5:1 PMOS cascode
*              mirror on pg/pc, and the cascode bias branch that makes pc.
*   tp_opamp - two-stage Miller opamp; inp = nb, inn = na, out = og.
* og leaves the cell and pg enters it: the level above (tareperiod) joins them, and the loop
* benches break that join (Middlebrook/Tian injection between og and pg).
* The leaf netlists (tp_ptat, tp_opamp) and the kit models are supplied by the caller; this
* file does not .include them.
* Ports: VDD VSS EN ENB og pg pc.  EN low: og = VDD (all PTAT units off), pc = VDD.
.subckt tp_core VDD VSS EN ENB og pg pc
Xptat VDD VSS EN ENB pg pc na nb tp_ptat
Xop   VDD VSS EN ENB pg pc nb na og tp_opamp
* Schematic wire load of the pg and pc nets inside the core (estimate of the routing).
* These two go when the block is drawn: the extracted layout carries its own wiring.
Xwpg pg VSS cparasitic c=30f
Xwpc pc VSS cparasitic c=30f
.ends tp_core
