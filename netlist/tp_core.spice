* tp_core: the PTAT generator of tareperiod, tp_ptat and its opamp tp_opamp
* og leaves the cell and pg enters it: tareperiod joins them, and the loop bench breaks that
* join. The leaf netlists and the kit models come from the caller.
.subckt tp_core VDD VSS EN ENB og pg pc
Xptat VDD VSS EN ENB pg pc na nb tp_ptat
Xop   VDD VSS EN ENB pg pc nb na og tp_opamp

* SCHEMATIC WIRE LOAD
* Routing estimates on pg and pc; they go when the extracted layout replaces the schematic.
Xwpg pg VSS cparasitic c=30f
Xwpc pc VSS cparasitic c=30f
.ends tp_core
