* tp_core: the PTAT generator of tareperiod, tp_ptat, its resistor and its opamp tp_opamp
* og leaves the cell and pg enters it: tareperiod joins them, and the loop benches break that
* join. The leaf netlists and the kit models come from the caller.
.subckt tp_core VDD VSS EN ENB og pg pc
Xptat VDD VSS EN ENB pg pc na nb nq tp_ptat
* 79 kohm: I0 = 1.00 uA at tt, sized by simulation; 2u wide for 0.3 % mismatch
XR1   nb nq VSS rhigh w=2e-6 l=112e-6 m=1 b=0
Xop   VDD VSS EN ENB pg pc nb na og tp_opamp
.ends tp_core
