* tareperiod: the whole analog macro, hand-written above the xschem leaf cells
*
* og drives pg through Vbrk, a 0 V source. The loop bench breaks the loop there with a Tian
* injection (brk_v an AC voltage in series, + on og; brk_i an AC current into og). Both are 0 in
* every other bench, where Vbrk is a plain wire.
.subckt tareperiod VDD VSS VDD_CORE en_lv osc_lv brk_v=0 brk_i=0
Xlvl  VDD VSS VDD_CORE en_lv up EN ENB osc_lv tp_lvl
Xcore VDD VSS EN ENB og pg pc tp_core
Vbrk  og pg dc 0 ac {brk_v}
Ibrk  VSS og dc 0 ac {brk_i}
Xsu   VDD VSS EN ENB pg pc tp_startup
Xmir  VDD VSS EN ENB pg pc up upb vc tp_mirror
Xth   VDD VSS EN ENB pg pc vh vl tp_thresh
Xcmp  VDD VSS EN ENB pg pc vc vh vl up upb tp_comp
Xw    VSS pg pc vc vh vl EN ENB tp_wires
.ends tareperiod

* Schematic wire loads on the long nets, as the kit's cparasitic (about 0.1 fF/um of Metal2
* over the planned routes). Each goes when its block is drawn and its extraction replaces it.
* The model bench's block decks load their nets with the same subcircuit.
.subckt tp_wires VSS pg pc vc vh vl EN ENB
Xw_pg  pg  VSS cparasitic c=40f
Xw_pc  pc  VSS cparasitic c=40f
Xw_vc  vc  VSS cparasitic c=15f
Xw_vh  vh  VSS cparasitic c=20f
Xw_vl  vl  VSS cparasitic c=20f
Xw_en  EN  VSS cparasitic c=30f
Xw_enb ENB VSS cparasitic c=30f
.ends tp_wires
