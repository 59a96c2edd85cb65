# Trim bank: the macro did not wake with the bank's first start-up

**What failed.** The startup bench holds EN low for 10 us, then raises it, with
both trims at +127. Every one of the 20 recorded cycles came out wrong at tt and
slow_cold: both latches fired 0. A hand run of the same deck, with the bank's
nodes saved, showed what happened after EN rose:
- vu (the unit-bias diode's gate) started near VVDD: 1.107 V at 0.1 us, still
  0.89 V at 2 us, against its settled 0.83 V.
- VC stayed near 0 V, at 0.04 to 0.17 V.
- The sum nodes sat at VVDD, and the gate lines at about 0.84 V.

**Cause.**
- The units' gates, about 5 pF, couple vu to VVDD as VVDD rises. The PMOS diode
  can only pull vu up, and the 0.25 uA sink alone pulls it down, so this takes
  microseconds.
- While vu is high the units are off. The four units that feed VC carry nothing,
  so VC stays low and the cascodes XMC are off.
- With the cascodes off, nothing sinks the sum nodes and they rise to VVDD. Each
  follower then puts its sum node minus one Vgs on its gate line.
- latch_nor's pull-downs then hold its outputs down.

**Fix.** A start-up device in the bank, XMSTD, pulls vu down while VC is below the
trip of a weak inverter (XMSTP 0.15u/10u against XMSTN 0.5u/0.5u), and turns off
once the units have raised VC.
- Hand run at tt: vu 0.687 V and VC 0.62 V at 50 ns, settled (0.830 V and
  0.894 V) by 0.6 us.
- NOR's D already correct 0.1 us after EN.

**Side failure.** The bench's 10 ns largest step then stopped on 'timestep too
small' (node men) 0.62 us after EN at tt and slow_cold. The bench now uses 5 ns,
with which the same deck completes.

**Not explained.** In the startup deck, VC settles at 0.89 V at tt, against 0.66 V
in latchsim's test circuit at the same corner, and vu at 0.830 V against 0.866 V.
The cause was not looked for in this session.
