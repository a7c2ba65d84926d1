Design review
=============

The plan was reviewed before circuit work by reading it against the specification and working concrete cases by hand at the worst corner. The table keeps each fault that could be shown, the fix taken into the plan, and the testbench run or row that now covers it. R11 and R12 came from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - The offset current was drawn out of the second gain stage's summing node. A return raises the RGC output and the two inverting stages lift the shaper input further, so with the offset of that sign the rest level sat above the trip point and moved away from it. No STOP at any corner.
     - The offset is sourced into the summing node by a PMOS mirror on VLDO, so the shaper input rests about 0.25 V below its trip point. STOP is STOP_EN and not the shaper output. The polarity of every node is written down in the architecture.
     - Rows pulse_5u, pulse_1u5 and function_typical. The pulse testbench prints the rest level, the trip point and the 5 uA peak at the shaper input.
   * - R2
     - serious
     - The split assumed ideal 12 dB gain stages. A source resistance of the RGC and a loop gain of only 2 to 4 per inverter cost 4 to 7 dB, so the transimpedance at 150 MHz fell to about 90 dBohm at ss.
     - Each stage is budgeted with its loaded gain R_f/(R_in + R_source) x T/(1 + T) and sized for a loop gain of 3 or more at ss_cold. The input stage is budgeted with its load.
     - Row transimpedance. The ac testbench prints the RGC transimpedance and each stage's loaded gain.
   * - R3
     - moderate
     - With 180 MHz of bandwidth and a 3.3 uA threshold the walk reached 1.9 to 2.0 ns. The inductive input of the RGC resonates with the 0.43 pF of detector and bump near 0.7 GHz, which the pole budget left out.
     - Bandwidth floor of 250 MHz with the resonance counted, threshold 2.2 to 3.0 uA.
     - Row walk. The ac testbench prints both band edges and the input impedance at 150 MHz.
   * - R4
     - moderate
     - The VLDO window reached 1.60 V, but the pass device can give only about 1.56 V at 1.71 V. At ss_cold the loop would have been measured while no longer regulating.
     - Window 1.30 to 1.50 V, gate-source share of the reference limited, pass device sized for 0.15 V at ss_hot and full load. The cross corners are swept outside the sign-off run.
     - Row ldo_stability. The pulse testbench prints VLDO.
   * - R5
     - moderate
     - With standard-threshold NMOS at tt the input sat at 0.61 V and the common-gate gate near 1.37 V, which left 30 mV across the booster load at 1.4 V.
     - Booster and common-gate devices are low-threshold NMOS.
     - Rows transimpedance and booster_stability at ss_cold.
   * - R6
     - moderate
     - The bench's CLK driver draws about 3.4 uA at 125 MHz at ff_hot. Fed from the measured supply it alone breaks the 2 uA power-down limit.
     - Drivers and loads of the testbenches run from a bench supply of their own. The VDD pin is measured through a 0 V source and averaged over whole CLK cycles after VLDO has discharged.
     - Row powerdown_current.
   * - R7
     - moderate
     - RST_N only preset the wake count. With EN_RANGE high during reset the counter was unknown in simulation and could start anywhere in silicon, so READY could rise early in the VLDO ramp.
     - The sequencing flip-flops are cleared by RST_N low or EN_RANGE low.
     - Row wakeup_quiet. The reset test with EN_RANGE high is not built yet and is listed in signoff/pending.
   * - R8
     - moderate
     - WAKE_LOAD rising while CLK is high opens the static clock gate mid-phase. A gated pulse shorter than a flip-flop's minimum can write a mixed count.
     - WAKE_LOAD is synchronised like EN_RANGE on a load clock of its own. The count is taken into a shadow register and copied into the wake count on later edges. A hold flip-flop keeps the load gate open until the first falling CLK edge after the strobe, so the end of a strobe never cuts a gated pulse short. WAKE_CYCLES is held while WAKE_LOAD is high.
     - The wake testbench writes with strobes that rise while CLK is high, and the project row wake_count checks the count that took effect. The sequencer testbench with writes at random phases is not built yet and is listed in signoff/pending.
   * - R9
     - moderate
     - One asynchronous clear dropped READY and STOP_EN together. STOP reaches its pin later than READY, so a return at the end of a window could give a STOP edge after READY had fallen.
     - READY falls only after a delayed copy of STOP_EN has fallen, with the delay longer than the mask gate and STOP driver.
     - Row stop_masked, with a return placed at the fall of EN_RANGE.
   * - R10
     - moderate
     - Twenty flip-flops clocked at 125 MHz draw 80 to 85 uA against a 50 uA budget.
     - Budget raised to 90 uA, the counter stops after READY and the wake count is clocked only on writes.
     - Row active_current.
   * - R11
     - moderate
     - The power-down current is measured on the netlist from synthesis, where CLK drives only static gate inputs. The sequencer that ships comes from the placement and routing flow, whose clock-tree step can buffer CLK ahead of the two static gates. Such a buffer toggles at 125 MHz in power-down and, at about 2 uA for one kit clock pin at ff_hot, breaks the 2 uA limit while every flow row passes.
     - The flow keeps the CLK net and the clock gate untouched and buffers no port, so the clock-tree tool builds its trees only behind the gates. The wake testbench takes the sequencer from the routed netlist.
     - Project row flow_clock_pin (cells between the CLK pin and the clock gate, 0), and row powerdown_current on the routed netlist.
   * - R12
     - moderate
     - WAKE_LOAD stops its own clock. A short strobe passes too few edges through the gate to write, and after a long strobe the load synchroniser keeps its ones when the clock stops, so a second write starts from stale state. A wake testbench that writes 200 over the reset value of 200 cannot see a lost write.
     - The load synchroniser is cleared asynchronously while WAKE_LOAD is low and the count is copied once for each strobe. WAKE_LOAD must be high for at least four CLK cycles and low for at least two between strobes, as the port table states.
     - The wake testbench resets, writes 37, then writes 200, and the project row wake_count checks that READY follows the written 200.

Facts checked with the plan and kept for the design: the input sink's bias is filtered below 1 MHz, or its mirror noise alone is about 270 nA. The reference resistor is res_high_po, because res_xhigh_po loses its temperature coefficient in ngspice. The kit's hd cells use high-threshold PMOS, so a VLDO-high input draws no static current in them.

Review after the first cut
--------------------------

The first cut's figures and waveforms were read again, and the changes that followed in the plan (the STOP mask, the drawn core, the model and the logic, the CI time) were reviewed once more against the specification and the plan alone, hunting faults between the parts.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R13
     - moderate
     - The mask was a plain gate on STOP_EN. A 5 uA return 1.2 ns before the fall of EN_RANGE gave a STOP pulse of about 0.3 ns at tt (wake testbench of the first cut, 1866.1 to 1866.6 ns), a runt clock for the TDC flip-flops.
     - The mask is a latch in amprel_stop that changes only while the shaper is idle, so a STOP that has begun runs to its end.
     - Project rows pulse_stop_width and wake_stop_width (shortest STOP pulse, 1 ns or more) and mask_runts.
   * - R14
     - moderate
     - The first cut's CI took 138 CPU minutes, about 70 minutes on a CI machine of 2 cores against its limit of 120, before the drawn core, the model, the logic and the planted faults add an estimated 37 to 56.
     - The wake testbench is listed first, the pulse deck is shorter, the wake testbench ends its power-down average a set number of cycles after VLDO has gone, and each fault is aimed at a row of a short testbench.
     - The CPU table in the README. The make test run of the drawn core took 114 CPU minutes of user time, and the CI run with the model, the logic and all four faults 139 CPU minutes at commit 2d675d6. The flow runs once, in the build, and its testbench times that routed run again.
   * - R15
     - serious
     - With the latch of R13, a 300 uA return in progress at the fall of EN_RANGE holds the mask open. LDO_EN fell with STOP_EN, so the powered-down chain held the shaper at its active level, the latch never became transparent again, and STOP and READY stayed high through power-down.
     - The end of a window is ordered. STOP_EN falls at once, the mask closes when the shaper is idle or by force about 20 ns later, READY falls after the mask has closed and STOP is low, and LDO_EN falls after READY.
     - The wake testbench places a 300 uA return 1.2 ns before the fall of EN_RANGE. Rows stop_masked, wake_stop_low, wake_ready_low and wake_ready_after_stop.
   * - R16
     - serious
     - The mask latch had no reset. At power-on the shaper sits at its active level, so a latch that powers up set gives a STOP with the chain unpowered.
     - The latch is cleared asynchronously by RST_N low and by LDO_EN low.
     - Row mask_stop_after_clear. The mask testbench starts with MASK and STOP forced high and RST_N low. Only ports are forced, because the latch node is named otherwise in the extracted core, so the latch is not held opaque at that start.
   * - R17
     - moderate
     - With a latch delay of about 0.4 ns at ss_cold, STOP_EN falling while the latch is transparent and a return 0.15 ns later still gave a STOP of about 0.2 ns.
     - The STOP gate takes a copy of the shifted shaper output delayed by about 0.5 ns, and the latch is transparent only while both copies are idle. The remaining metastability window goes into the datasheet.
     - Row mask_runts. The mask testbench places 24 returns of 5 uA and 300 uA across the edges of STOP_EN at offsets that span the change from taken to masked at every corner. The metastability sweep outside CI (`make metastability`) records the window that remains: at the rise of STOP_EN at ss_cold, returns within about 0.02 ps of the decision point gave STOP pulses of 0.84 to 0.98 ns. The datasheet gives the window.
   * - R18
     - moderate
     - A model of the chain without the mask, LDO_EN and STOP_EN gives a STOP while READY is low in the sequencer testbench, so correct logic fails and an early READY or the fault of R15 cannot show.
     - The model takes LDO_EN and STOP_EN, holds its output at the active level while LDO_EN is low, models the mask as a continuous latch and returns the closed mask.
     - Row sequencer_bench. The sequencer testbench runs the RTL around the model, places returns at both ends of windows, cuts windows short and resets during them, and counts every STOP while READY is low.
   * - R19
     - moderate
     - READY followed the ready flip-flop, so a count shorter than the chain's start-up raised READY before the chain could answer. With a count of 1, READY rose a delay line after the third clock edge after EN_RANGE, about 700 ns before the chain had settled at tt. A return in that time could be lost while READY was high, because the mask opens only while the shaper is idle. A short count stays unsafe on the transistors: the shaper input of a chain that has just been powered up crossed the trip point twice within 200 ns of LDO_EN (wake testbench at tt), so a mask opened between the crossings passes a false STOP.
     - READY is the mask that amprel_stop returns, rising with it through one OR gate and falling a delay line after it, so READY is high whenever STOP can be. STOP_EN is set at the end of the count itself, one clock earlier than before, so READY keeps its latency. The datasheet asks for a count of 100 or more at 125 MHz, which covers the start-up at every corner.
     - The sequencer testbench writes counts of 1 and 37 around the model, which holds its comparator active until it has settled, and checks that READY never rises before that and that no STOP comes while READY is low. Row wake_count checks READY at the default count on the transistors.

Review after the release
------------------------

The released circuit was run again on a clean clone and read as a designer would, and cases outside the project's benches were then run on the extracted core at the five corners. Returns at the edges of the threshold, other detector capacitances and pulse widths, four crossed corners and a 5 uA return 100 ns after a 1 mA return all held. R20 and R21 are the cases that did not, and R27 came from a whole-circuit run with a window restarted within nanoseconds. R26 came from a later reading of the plan's changes against the specification alone.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R20
     - serious
     - A 5 uA return 20 ns after the start of a 300 uA return gave no STOP at ss_cold, ss_hot, ff_cold and ff_hot and a STOP of 0.79 ns at tt (extracted core). 30 ns after it there was no STOP at ff_hot and one of 0.66 ns at ff_cold, and 50 ns after it a STOP of 0.91 ns came 0.9 ns late at ff_hot. The overload charges Cc1 and Cc2, so the shaper input rests about 170 mV low afterwards and recovers over about 60 ns. A linear-mode APD is chosen for multiple echoes.
     - Planned as a bound on each gain stage's swing or a DC restorer. Both were tried and failed (doc/notes/recovery-after-overload.md), so the overload is shortened instead. The input clamp is mirrored into IN and also turned on by GB falling, so it holds until IN is back near rest and the chain is driven to its rails for about 1 ns less. Target: one STOP of 1 ns or more, at most 0.3 ns late, 30 ns after a 300 uA or a 1 mA return, at every corner.
     - Project rows recovery_300u, recovery_1m, recovery_300u_late, recovery_1m_late and recovery_stop_width, and recovery_70u and recovery_70u_late for the slowest amplitude, which is still open. The recovery testbench places a 5 uA return 30 ns after a 300 uA and after a 1 mA return and prints the STOP edges, the shortest STOP and the delay against a lone 5 uA return.
   * - R21
     - serious
     - IN reached 2.7 V for a 3 mA return at tt and 3.36 V at ss_cold, and 8.4 V for 5 mA at tt, because the PMOS clamp cannot sink more. The booster's gate oxide is overstressed above about 1.95 V.
     - A clamp on IN that turns on above the rest level. The PMOS clamp's current is mirrored fifteen times into an nfet on IN. Target: one STOP, and IN at 1.95 V or less, up to 5 mA at every corner.
     - Project rows input_clamp and overload_5m. The recovery testbench prints the highest voltage of IN and the STOP edges for a 5 mA return.
   * - R26
     - moderate
     - Raising the low cut-off alone, so that the shaper input is within 20 mV of rest 30 ns after an overload, needs a coupling time constant under about 9 ns. That droops the 2.5 ns pulse, lowers the midband transimpedance by about 2 dB at ss_cold and moves the highest mismatch threshold toward 5 uA.
     - The low cut-off stays at 5 MHz or less unless the offset is re-sized and the threshold spread measured again. The coupling capacitors and the offset are unchanged, and the recovery comes from the shorter overload of R20.
     - Project row recovery_settle (the shaper input within 20 mV of rest 30 ns after a 1 mA return) with the rows of R20, and rows transimpedance, noise, pulse_5u, pulse_1u5 and their mismatch rows after the change.
   * - R27
     - moderate
     - The datasheet said that a window which starts again before READY has fallen keeps LDO_EN high. In a whole-circuit run at tt with EN_RANGE low for 1 ns, 60 ns after READY, READY fell 3.0 ns later and LDO_EN fell to 0 V, because the EN_RANGE synchroniser is cleared and needs two CLK edges to set LDO_EN again. VLDO dipped to 1.105 V, and with a gap of 6 ns it fell to 0.55 V at ff_hot. No STOP followed at tt, ss_cold or ff_hot, and the full wake count covers the restart.
     - The logic is kept, and the datasheet states the restart. A gap of any length ends the window in the usual order, and the next window counts its whole wake count from its own rise of EN_RANGE.
     - Row sequencer_bench. The sequencer testbench restarts three windows after gaps of about 0.6, 1 and 6 ns with a 5 uA return just after the gap, and checks that READY falls and stays low until edge N + 2 of the new rise, that LDO_EN falls with READY and rises again on edge 2, and that no STOP comes while READY is low.

Review after the recovery work
------------------------------

The recovery work at commit 4b633b4 was run again on a clean clone and read as a designer would, and its recovery figures and open rows came out the same. Cases outside the project's benches were then run on the extracted core at the five corners: a 5 uA return 30 ns after a 3 mA return, a 5 uA return 30 ns after the second of two 1 mA returns 15 ns apart, detector capacitances of 0.3 and 0.55 pF, pulse widths of 1.5 and 5 ns, lone returns of 2.0 and 3.5 uA, and four crossed corners with 1.5 uA, 5 uA, 300 uA and 10 mA. All of them held, the pair of 1 mA returns with its 5 uA return 0.30 ns late at ff_hot. R28 to R30 are the faults that remain, and R31 was suspected and held.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R28
     - serious
     - A return just above the threshold gives a runt STOP. 3 uA gave 0.33 ns at ff_hot, 0.61 ns at ss_cold and 0.97 ns at ss_hot (walk sweep of the extracted core). The shaper has no hysteresis and amprel_stop sets no minimum width, so the TDC flip-flops that STOP clocks see a runt clock, and the falling edge that the walk correction reads means nothing there. Runs with the input noise added as a seeded current, matched to the noise analysis at the shaper input, sent trains of 30 returns. STOP came for only part of the 2.5 and 2.7 uA returns at tt and of the 3.0 and 3.1 uA returns at ff_hot, with pulses as short as 0.15 ns at tt and 0.13 ns at ff_hot, and never twice for one return.
     - A minimum width in amprel_stop. A latch holds STOP until the shaper's delayed copy has ended and an RC timer has run out, so every STOP is 1 ns or more from the threshold to 10 mA and a wider one is left as it is.
     - Project rows on the shortest STOP over returns of 2.5 to 4 uA, alone and 40 ns after a 300 uA return, in the recovery testbench at every corner. The walk testbench with 10 fixed-seed mismatch samples at 2.5 to 4 uA at every corner, outside CI (``make near-threshold``, recorded in doc/data).
   * - R29
     - moderate
     - A 3.5 uA return 40 ns after a 300 uA return came 0.45 ns late at ff_hot and 0.50 ns late at ff_cold, and its STOP was 0.76 ns wide at ff_hot against 1.79 ns alone. The shaper input is not yet back at its rest, so a return near the threshold has further to climb to the trip point. This is the case of recovery_settle at its most sensitive amplitude.
     - The baseline is restored after an overload, for example by a bound on the output swing of the RGC and gain 1, so that Cc1 and Cc2 take no more charge than a linear return gives them. The floor of R28 covers the width. A bound on the RGC output referenced to a replica of its rest level was tried on the extracted core and failed (doc/notes/recovery-after-overload.md). The sense device of the overload flag, added since on the clamp's mirror node, slows the clamp's release, and the 3.5 uA return now comes at most 0.28 ns late at every corner. The 1 mA offset (recovery_settle) is still open at ff_hot.
     - The recovery testbench places a 3.5 uA return 40 ns after a 300 uA return, with project rows on its STOP edges, its STOP width and its added delay.
   * - R30
     - moderate
     - The STOP width rises with amplitude only up to 50 to 100 uA, and a width of 4 to 6 ns stands for a 20 to 50 uA return as well as for any return above 100 uA. The walk tables leave 0.28 to 0.54 ns after correction with each corner's own table (``make walk-sweep``).
     - The table is made unambiguous from 3 uA to 5 mA. Either the width rises over the whole range, or an overload flag from the input clamp, on a port of its own, marks the returns where it does not and is stored by the TDC with the time stamp. The flag (OVL) was built, and the walk sweep keeps one table for each of its values. The residual with each corner's own table is 0.23 to 0.35 ns from 5 uA to 5 mA against a target of 0.2 ns, and stays open (doc/notes/walk-table-overload-flag.md).
     - The walk sweep's residual with each corner's own table (``make walk-sweep``, recorded in doc/data).
   * - R31
     - none
     - Suspected only. At ff_hot GB rests 0.3 V below VLDO, so the clamp's trigger Xtp sits near conduction and a dead-zone sink of fixed size takes its leakage. A threshold mismatch of that small device could push the leakage past the sink, and the clamp's mirror would then multiply it fifteen times into IN as standing current and shot noise.
     - None needed at the sampled spread.
     - The ac testbench with 20 fixed-seed mismatch samples, run outside CI, gave an input noise of 108.7 to 112.0 nA at tt and 90.9 to 93.6 nA at ff_hot, against 110.6 and 92.65 nA without mismatch. It is run again when the clamp changes. With the overload sense device added on the clamp's mirror node, the same run (``signoff sim signoff/amprel.toml ac --corner tt,ff_hot --samples 20``) gave 108.8 to 112.9 nA at tt and 91.0 to 94.5 nA at ff_hot, against 110.4 and 92.5 nA.
