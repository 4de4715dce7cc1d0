spire_pg1 clocked and after a 1 ms stop at typ_1p20V_25C
.lib cornerMOSlv.lib mos_tt
.param vsup=1.2
.temp 25
.include spire_pg1_first.spice

.csparam vsup={vsup}

Vvdd vdd 0 {vsup}
Vvss vss 0 0
Xdut clk clkb vdd vss spire_pg1

* 25 cycles at 4 ns from 1 ns, then clk held low until one last 2 ns pulse at 1.1 ms
Vclock clk mid PULSE(0 {vsup} 1n 50p 50p 1.95n 4n 25)
Vlast mid 0 PWL(0 0 1.1m 0 1.10000005m {vsup} 1.100002m {vsup} 1.10000205m 0)

* breakpoints every 10 ps over the clocked cycles and the last pulse keep the step
* fine there, while the stop between them runs at coarse steps
Vtick_clocked tick_clocked 0 PULSE(0 1 0 10p 10p 10p 40p 2525)
Vtick_last tick_last 0 PULSE(0 1 1.09999m 10p 10p 10p 40p 350)
Rtick_clocked tick_clocked 0 1k
Rtick_last tick_last 0 1k

.control
set num_threads=1
tran 10p 1.100004m 0 2u

let half = vsup/2

* edges: first after the DC start, last of the 25 clocked cycles, first after the stop.
* the times are kept as text because ngspice substitutes vector values with about
* six digits, which near 1.1 ms is only 1 ns.
set names = ( dc_start clocked after_stop )
set before = ( at=0.99n at=96.99n at=1.09999999m )
set at_end = ( at=2.99n at=98.99n at=1.10000199m )
set high_end = ( to=2.99n to=98.99n to=1.10000199m )
set high_start = ( from=1n from=97n from=1.1m )
set after = ( td=0.99n td=96.99n td=1.09999999m )
set cycle_end = ( to=4.99n to=100.99n to=1.10000399m )
foreach k 1 2 3
  meas tran level_edge find v(clkb) $before[$k]
  meas tran level_end find v(clkb) $at_end[$k]
  meas tran low_in_high min v(clkb) $high_start[$k] $high_end[$k]
  meas tran cycle_min min v(clkb) $high_start[$k] $cycle_end[$k]
  meas tran cycle_max max v(clkb) $high_start[$k] $cycle_end[$k]
  meas tran vvdd_edge find v(xdut.vvdd) $before[$k]
  meas tran vvss_edge find v(xdut.vvss) $before[$k]
  if level_edge le half
    let window = 0
    set closed = "none (clkb below vdd/2 at the edge)"
  else
    if low_in_high gt half
      meas tran window trig v(clk) val=$&half rise=1 $after[$k] targ v(clk) val=$&half fall=1 $after[$k]
      set closed = "by clk"
    else
      meas tran window trig v(clk) val=$&half rise=1 $after[$k] targ v(clkb) val=$&half fall=1 $after[$k]
      set closed = "by clkb"
    end
  end
  let window_ps = window*1e12
  echo "$names[$k]: clkb_at_rise $&level_edge clkb_at_fall $&level_end clkb_min_high $&low_in_high clkb_cycle_min $&cycle_min clkb_cycle_max $&cycle_max vvdd $&vvdd_edge vvss $&vvss_edge"
  echo "$names[$k]: window_ps $&window_ps closed $closed"
end

* recovery of the virtual rails during the stop, which starts at 99.05 ns
meas tran vvdd_1us find v(xdut.vvdd) at=1.099u
meas tran vvdd_10us find v(xdut.vvdd) at=10.099u
meas tran vvdd_100us find v(xdut.vvdd) at=100.099u
meas tran vvss_1us find v(xdut.vvss) at=1.099u
meas tran vvss_10us find v(xdut.vvss) at=10.099u
meas tran vvss_100us find v(xdut.vvss) at=100.099u
echo "stop: vvdd after 1 us $&vvdd_1us, 10 us $&vvdd_10us, 100 us $&vvdd_100us"
echo "stop: vvss after 1 us $&vvss_1us, 10 us $&vvss_10us, 100 us $&vvss_100us"
.endc
.end
