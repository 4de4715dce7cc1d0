* energy that the last stage of the full-swing twin draws from a supply of its own
* The reference register is the schematic of cells/spire_plf1_1 with MPC's source and bulk moved
* from VDD to VLAST, which benches/hand/last_stage.tcl does before it adds the models and the
* netlist. The clock and data follow the energy bench: 4 warm and 16 measured cycles of 4 ns with
* 50 ps edges, D changing in the middle of the clock-low phase of measured cycles 1, 5, 9 and 13,
* and 2 fF on Q. The charge is integrated by ngspice itself.
Vvdd vdd 0 {vdd}
Vlast vlast 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 1n 50p 50p 1.95n 4n)
Vd d 0 PWL(0 0 24n 0 24.05n {vdd} 40n {vdd} 40.05n 0 56n 0 56.05n {vdd} 72n {vdd} 72.05n 0)
Xref d clk q vdd 0 vlast spire_plf1_1_own
Cq q 0 2f
.option method=gear
.control
tran 10p 82n 0 10p
meas tran supply find v(vdd) at=16.5n
meas tran last_charge integ i(vlast) from=16.5n to=80.5n
meas tran rest_charge integ i(vvdd) from=16.5n to=80.5n
let last_stage_fj = -supply * last_charge / 16 * 1e15
let rest_fj = -supply * rest_charge / 16 * 1e15
echo "last_stage_fj = $&last_stage_fj"
echo "rest_fj = $&rest_fj"
.endc
.end
