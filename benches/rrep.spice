* Replica of tp_ptat's resistor R (same rhigh geometry), held at 0.1 V by Vrep: I0 = V(R) / R
* with R = 0.1 V / -i(Vrep) at the bench's corner and temperature. A bench fixture, not a cell.
Vrep rrep 0 0.1
Xrrep rrep 0 0 rhigh w=0.5e-6 l=24.4e-6 m=1 b=0
