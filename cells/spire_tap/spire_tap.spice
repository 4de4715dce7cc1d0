* spire_tap: well and substrate ties only, so the netlist holds no device
.subckt spire_tap VDD VSS
.ends spire_tap
