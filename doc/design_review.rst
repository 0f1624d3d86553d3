Design review
=============

The plan was reviewed before design work by reading and hand calculation, with no simulation. A second
reading of the plan and the specification added R12 to R15. R16 to R18 come from reading the netlists of the
first landing and one convert run at ss_hot and 125 C with vdac, vbe, vtop, comp and the comparator's inner
nodes saved. R19 and R21 come from a reading of the second landing with runs under supply ripple,
and S1 to S5, W1 and W3 from a review of the plan to cure them. R20 and R27 to R30 come from a reading of the
drawn cells, R20 with the pair simulated finger by finger at its drawn distances, and R22 to R26 and W2 from a
reading of the benches and documents against what they ran. Each row gives the failing case, its severity, the
fix taken (or the reason for none) and the bench, row or run that covers it. Rows of the sign-off are named as
they stand in ``signoff/ullage.toml`` and the locked limits.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A single small PNP or the wrong bias puts VBE above V(0) below about -30 C, so the SAR returns 0, and an
       ideal quantiser clipped at 0 hid that error.
     - Serious
     - Two repeated pnp_05v5_W3p40L3p40 sharing about 1 uA. The error figure is taken against the unclipped
       ideal quantiser.
     - ``pnp`` bench at every corner (rows pnp_cold_margin and pnp_hot_margin); conversion_typical at -40 C;
       the planted fault that swaps in W0p68L0p68.
   * - R2
     - At ss_cold, 1.71 V and an input of 0.85 V, a long pair leaves the tail too little drain-source voltage,
       and it drops into triode.
     - Serious
     - Pair at L = 0.35 um with its area from W, tail in weak inversion.
     - ``comparator_headroom`` bench at ss_cold, inputs 0.85 and 0.88 V (row comparator_tail_headroom).
   * - R3
     - After 110 mV of the other sign for a whole period, a comparator that just meets the small-step delay
       misses the next decision, so codes near 65 come out 63.
     - Serious
     - Budget overload recovery, both directions, at vcm 0.40 and 0.85 V.
     - ``comparator_delay`` prints recovery_ns (row comparator_recovery). Row conversion_overload converts at
       ss_cold at -42.4, -11.7 and 76.4 C, where a DC sweep of the sensor against the string gives the ideal
       codes 33.5, 65.5 and 161.5.
   * - R4
     - A 40-sample sigma has an 11% standard error, so a design at exactly 3 mV fails half the time.
     - Moderate
     - Design to 2.4 mV with 45 to 60 um2 pair devices; vdac on the diode-side gate.
     - Locked row comparator_offset_sigma. One run of 300 samples outside CI at its worst combination (tt,
       -40 C, 1.71 V, vcm 0.40 V) gave 2.337 mV on the redrawn comparator, recorded in the page on corners
       beyond the sign-off.
   * - R5
     - From about 1 uA, start-up cannot charge some 6 pF of mirror gates within 20 us at ss_cold.
     - Moderate
     - A distribution branch drives the mirror gates. The start-up branch was planned at 10 uA. Since its
       sense pull-up's gate moved to VSS (R19) it peaks at 21 to 37 uA, and the bias settles within 8.6 to
       10.7 us at every corner.
     - ``bias_startup`` with the real mirror gates as load at every corner; row bias_startup_off holds the
       start-up branch's current at 20 us at ff_hot.
   * - R6
     - At ss_hot the gate resistance of the tree doubles and the DAC misses 400 ns.
     - Moderate
     - Gates sized and settling checked at ss_hot and ss_cold across the whole window. The string's own
       slowest mode, not the gates, set the time, so every unit became three parallel strips of 140 ohm in
       all, and the buffer's sinks were taken off the comparator's kick on nbias.
     - ``dac_settling`` with steps 128 to 64, 255 to 128 and 128 to 192 (row dac_settling, 236 ns at ss_hot);
       conversion_corners at ss_hot.
   * - R7
     - 100 fF on vdac gives 0.234 mV of kT/C noise at 125 C and puts the reading-noise row at its limit.
     - Moderate
     - At least 140 fF on vdac, comparator noise designed to 0.3 mV.
     - ``model_accuracy`` runs .noise at vdac with the buffer, string, mux, select drivers and the
       comparator load at 125 C and prints noise_vdac_mv (0.072 mV at tt in the run that the README
       names), which it sums with the sensor's and the comparator's into noise_c_rms (stretch row
       reading_noise, 0.072 C at most).
   * - R8
     - The logic runs in d_cosim and draws no simulated current, so supply_current misses it.
     - Moderate
     - The convert bench prints the analog and driver currents apart; the logic's share comes from the flow's
       power report.
     - ``convert`` prints analog_ua and driver_ua. The ``logic_flow`` bench prints the routed logic's power
       from the flow's power report at the slow Liberty (ss_100C_1v60, with OpenSTA's default activity),
       which the README and datasheet state beside supply_current with its own condition (see R25).
   * - R9
     - 32 whole-converter transients would pass the 30-minute aim of CI.
     - Moderate
     - One settling period and two conversions a convert run, a 20 ns maximum step, faults aimed at block
       benches.
     - One convert run timed at ss_cold; the run-time table in the README.
   * - R10
     - Two-point trim alone leaves 2.2 to 4.8 C against the 2 C stretch row.
     - Moderate
     - A fixed second-order correction, trim near -15 C and 95 C, a centred quantiser.
     - ``model_accuracy`` prints error_c at every corner (stretch row trimmed_inaccuracy, 1.18 C at most)
       and error_c_uncorrected, trim alone (1.77 C at tt, 2.07 C at ss_cold). The pytest case in
       tests/test_model.py that expects trim alone to exceed 2 C on the typical corner's curve gives
       1.92 C and is a listed miss in signoff/pending; the corrected error on that curve, 0.905 C, meets
       its 1.3 C bound.
   * - R11
     - A narrow string unit varies by 2.9% and gives up to 0.56 LSB of INL.
     - Moderate
     - Units of W = 2.85 um.
     - ``string_inl`` with 40 mismatch samples (row string_inl).
   * - R12
     - A supply-step bench that compares only the conversions after the step passes a lasting 3 LSB shift.
     - Serious
     - One settled conversion at 1.71 V before the step. The figure is the largest difference between that
       code and each of the three codes after it.
     - ``supply_step`` (locked row supply_step).
   * - R13
     - Delay measured with a stiff inn misses the 26 kohm source resistance of vbe, which slows the
       Miller-loaded gate by about 300 ns.
     - Serious
     - inn is driven from the transistor-level vbe_sensor on its bias, with its wire load, where a bench
       current of -50% to +100% of the sensor's own current reaches the wanted level. At vcm 0.40 and 0.85 V
       it cannot, so inn is fed through a kit resistor equal to the sensor's output resistance measured in
       the same run (26.1 kohm at tt), with the sensor's 40 fF of wire.
     - ``comparator_delay`` (rows comparator_delay and comparator_recovery). The rows
       comparator_recovery_sensor_cold and _hot repeat recovery with inn on the sensor itself at its own VBE
       (0.787 V at ss_cold, 0.468 V at ss_hot), and comparator_inn_from_sensor_cold and _hot hold that the
       sensor, not the resistor, fed those runs.
   * - R14
     - A start-up bench that takes its final value from the same ramp passes a bias that never starts.
     - Serious
     - The reference current comes from a separate operating point forced into the live state, and the ramped
       current must reach it.
     - ``bias_startup`` (locked row bias_startup).
   * - R15
     - Recovery proven only at 1 LSB of overdrive lets a slew-limited comparator miss a decision at 0.8 LSB,
       an error of 1.3 LSB.
     - Moderate
     - Recovery is held at 0.5 LSB (0.88 mV) of overdrive in both directions.
     - ``comparator_delay`` recovery_ns at 0.88 mV (row comparator_recovery).
   * - R16
     - vbe, the accuracy node with about 34 kohm behind it at 125 C, is kicked at each conversion's first
       trial. It fell by 73 mV at the first trial and by 14 mV at the next, and rose by 12 mV when the code
       loaded, returning within 0.25 LSB in 40 to 170 ns. The drawn pair adds coupling.
     - Moderate
     - None needed on the schematic. The comparator's own bias leg (R17) also takes the kick off the
       sensor's mirror gate.
     - ``convert`` prints vbe_kick_mv and vbe_return_ns, the longest time after a clock edge for vbe to
       return within 0.25 LSB of its settled value. Row vbe_return holds it within the 400 ns DAC budget
       at every corner, on the extracted comparator.
   * - R17
     - The buffer's nbias filter was a 200 um res_xhigh_po_0p35, whose ngspice model has no temperature
       coefficient and can settle in a false operating point of hundreds of volts, which would leave the
       buffer's sinks unbiased.
     - Moderate
     - The need for the filter was removed at its cause. The comparator's decision kicked pbias, which the
       nbias leg copies. The comparator now has a bias leg of its own in ptat_bias (pbias_comp), so its
       kick reaches neither pbias, nbias nor the sensor, and the filter was taken out of the buffer.
     - ``dac_settling`` at ss_hot and ss_cold (row dac_settling) with the comparator deciding on the same
       bias, and ``buffer_stability``. No poly resistor is left in the buffer's bias path, so the vdac
       .noise run of R7 has no filter to show.
   * - R18
     - The start-up branch peaks at 7.5 uA against the planned 10 uA, and its sense leg draws 0.24 uA of
       standing current that startup_ua does not count.
     - Minor
     - The plan accepted the 7.5 uA, because the bias settled at about 10.1 us at every corner with every
       real mirror gate as load. Since the pull-up's gate moved to VSS (R19) the branch peaks at 21 to
       37 uA. The sense leg's current, 0.12 to 0.26 uA, is standing current from VDD to VSS, not
       injection, so it is printed apart.
     - ``bias_startup`` prints startup_ua (the injection, held by row bias_startup_off), sense_ua and
       startup_peak_ua at every corner.
   * - R19
     - 50 mV of amplitude on VDD at 1 and 3.125 MHz moved the code by 4 and 5 LSB at tt, and 40 mV by 3 to
       4 LSB at ss_cold and ff_hot. vtop carried 28 to 58 mV pk-pk through the buffer's PMOS output stage, and
       vbe moved at -28.5 dB. supply_step held 0 LSB only because its edge fell on the first decisions and
       stepped one way.
     - Serious
     - A buffer with no stage referred to VDD (PMOS input pair, NMOS second stage, cascoded PMOS source load).
       The tree's wells on vtop and the select drivers on a filtered branch of VDDD. The bias lines held to
       their rails: the start-up pull-up's gate moved off ncore, and bypass capacitors on pcore, pbias, pcasc
       and ncore. The supply step moved across the late decisions, in both directions.
     - Rows ripple_rejection (``ripple_ac``), ripple_conversion and ripple_conversion_30mhz (``ripple``),
       supply_step with its edge moved, and supply_step_down.
   * - R20
     - The drawn comparator's pair had its dummies on separate diffusion and inp on both end fingers, 0.29 um
       from the diffusion's end, where the kit's models put the threshold about 30 mV lower. Simulated finger
       by finger, the trip point moved by +7.5 mV at tt. Magic's extraction carries no sa and sb, so no row
       saw it. The buffer's first pair gave -0.84 mV the same way.
     - Serious
     - Both cells' pairs in two rows, A B A B over B A B A in units of two fingers, with two dummy fingers a
       side on each row's own diffusion, so both halves take every place once. The mirror loads are drawn the
       same way (comparator: D O G G O D over O D G G D O; buffer: A B over B A), since loads whose halves
       took different places gave 0.12 and 0.26 mV (comparator) and 0.47 mV (buffer) at tt (see the design
       failure "The mirror loads carried stress offset"). ``make layout`` writes each first stage (pair and
       load) finger by finger with its drawn sa and sb, and without them.
     - Rows stress_offset (``signoff/comparator.toml``, at vcm 0.40 and 0.85 V) and stress_offset_buffer
       (``signoff/ref_buffer.toml``) at tt, ss_cold and ff_hot; both trip points are printed. The planted
       fault pair_rows_alike_without_dummies must fail stress_offset.
   * - R21
     - The buffer sensed vtop 85 um from its pin, so the load current put the pin about 0.79 mV (0.45 LSB)
       below the sensed point, and the drop moved with temperature. The extraction has no resistance.
     - Moderate
     - The redrawn buffer's pin sits on the vtop trunk where the feedback track joins it, and everything that
       carries current joins below that point.
     - ``make layout`` prints the drawn resistance between the sense tap and the pin from the metal's sheet
       resistance, and the drop at 14.8 uA. buffer_offset_sigma and the conversion rows run on the redrawn,
       extracted buffer.
   * - R22
     - At ff and 125 C the bias core's PMOS cascodes ran in triode (Xcore_c2 at 89 mV of source-drain voltage
       against 195 mV of vdsat), which put 2% between the core's two sides and 4% more current into the
       sensor.
     - Serious
     - Every PMOS cascode of the bias and the sensor's mirror cascode is 32/1, whose vdsat is about 85 mV
       there, with Xdist_r and Xcomp_r at 9 um and Xnbias_r at 30 um (see the design failure "The bias core's
       PMOS cascodes ran in triode at ff_hot"). The core's sides still differ by 1.6% and the sensor takes
       3.4% more at ff and 125 C, through the cascodes' drain-induced barrier lowering.
     - Row bias_cascode_margin (``bias_cascode``) at every corner, at least 50 mV, naming the limiting device.
   * - R23
     - Block benches stood ideal sources in for blocks: inn through 20 kohm in dac_settling, 72 kohm and 6 pF
       for the string in bias_startup, 5 fF on comp.
     - Moderate
     - dac_settling takes inn from the sensor where a bench current reaches 0.60 V and from a kit resistor of
       the sensor's output resistance with its 40 fF wire elsewhere, as comparator_delay does, through the
       shared ``benches/inn_source.inc``. bias_startup loads the buffer with the real string and select
       drivers at code 128 and the comparator with vdac. comp drives the logic's input buffer
       (2.239 fF, the largest of the kit's Liberty figures), its routed net (1.617 fF from the flow's SPEF) and
       an estimated 4 fF between the pins, in ``benches/comp_load.inc``. convert already shared one 2 ohm
       supply impedance between VDD and VDDD.
     - Rows dac_settling, bias_startup and every comparator and converter row, rerun on these loads.
   * - R24
     - The model took VBE from a DC sweep of its own, and simulated the comparator's offset at the held
       temperatures.
     - Serious
     - The model's commands run ``benches/pnp.sp`` with a sweep of 23 temperatures from -40 to 125 C in
       7.5 C steps and fit what it prints. The agreement interpolates the offset from trips at -40, 40 and
       125 C. The fit refuses any point within 1 C of -20, 45 or 100 C.
     - Rows model_agreement and model_accuracy; the cases of ``tests/test_model.py`` that feed the fit and the
       commands a held temperature.
   * - R25
     - The datasheet's 4.5 us power-up time had no bench, "every block at every crossing" rested on block
       benches alone, and the 115.4 uA total added a 27 C logic figure to a 125 C analog one.
     - Moderate
     - ``power_up`` ramps VDD and VDDD from 0 V over 10 us with reset for 2 us and prints the time after which
       every code of four conversions is within 1 LSB. ``make crossings`` runs convert, supply_step, power_up
       and ripple as well. The documents give supply_current as simulated and the logic's share as reported,
       each with its condition.
     - Row power_up at tt, ss_cold and ff_hot; the crossings page.
   * - R26
     - conversion_overload ran at -42.4 C, outside the range, the sensor-fed recovery rows used inn levels of
       0.787 and 0.468 V from earlier runs, and the pnp margins were taken against ideal taps.
     - Moderate
     - conversion_overload runs at -11.4, 18.6 and 76.7 C, and row conversion_overload_target checks in the
       same runs that each ideal code lies within a quarter LSB of its half code. The recovery rows read the
       sensor's own level in the run (sensor_level = 1) and print it. The pnp bench prints the taps it uses
       and the codes they stand for, and fails both margins if a margin's sign disagrees with its code.
       convert prints both conversions' ideal codes.
     - Rows conversion_overload, conversion_overload_target, comparator_recovery_sensor_cold and _hot,
       pnp_cold_margin and pnp_hot_margin.
   * - R27
     - The farthest diffusion from a tap stood 0.35 um inside the kit's latch-up distance of 15 um (rules LU.2
       and LU.3).
     - Moderate
     - A tap strip across the ring below every row of the comparator's NMOS, pair and bias groups and of the
       buffer's load, sources and pair.
     - ``make layout`` prints the farthest diffusion from a tap contact of each cell, measured on the drawn
       shapes; DRC of both cells in their configurations.
   * - R28
     - The comparator's output inverter sat in the input pair's n-well, so its switching current moved the
       pair's body.
     - Moderate
     - The inverter's PMOS has an n-well and ring of its own, joined to the pair's VDD only by metal.
     - LVS and DRC of the redrawn cell, and the comparator's rows on its extraction.
   * - R29
     - The gain stage's drain track (stage2) ran beside the load's diode track, and the inp and inn wires ran
       side by side with no shield.
     - Moderate
     - A VSS track between stage2 and diode in both load rows, between inp and inn over both pair rows, and
       VSS trunks between the inp and inn trunks and between the diode and stage2 trunks. In the buffer a VSS
       track runs between vtop and the bias lines ptail and pcasc, and between stage1 and nbias.
     - LVS and DRC of the redrawn cells, and the comparator's and buffer's rows on their extractions.
   * - R30
     - The nulling resistor's guard ring was tied to VSS only through the substrate.
     - Moderate
     - Both resistors' rings carry metal 1 all round and are strapped on metal 1 to the buffer's VSS trunk.
     - LVS and DRC of the redrawn buffer.
   * - R31
     - The documents said averaging keeps 30 MHz ripple off the code; a review's whole-converter run found the
       sensor rectifies part of it, so a reading near a boundary rose one code.
     - Minor
     - Documents corrected; design unchanged.
     - Row ripple_conversion_30mhz, tt only.
   * - S1
     - The tree alone put vdac at -32 dB of VDD at 1 MHz and -21 dB at 30 MHz, through about 205 fF of PMOS
       well junction on VDD and 190 fF of on NMOS gates on select lines at VDDD.
     - Serious
     - The PMOS wells sit on vtop. The select drivers run from VDDD through 20 kohm into about 54 pF.
     - Row ripple_rejection, whose supply includes VDDD. The planted fault tree_wells_on_vdd (the wells tied
       back to VDD) must fail it.
   * - S2
     - A capacitor on vbe alone cures the wrong path and unbalances the inputs, because about 90 fF of vbe's
       coupling is the pair's gate-to-well charge, which vdac takes as well.
     - Moderate
     - No capacitor on either input. The comparator's well ripple cancels only while vdac's source resistance
       stays near the sensor's, so the tree's gates were widened until the two inputs took the same ripple
       within 3 dB over the window at ss_cold. The remaining path into vbe was the bias lines, cured in the
       bias (see the design failure "Supply ripple reached vbe through the bias lines").
     - Row ripple_rejection, referred to the comparator's input. ``ripple_ac`` prints vdac's and vbe's
       transfers at 1 MHz apart.
   * - S3
     - Output compensation with tens of pF lost the phase margin or the loop gain, a filtered supply needs
       about 0.5 nF, and an nfet_01v8 follower needs its gate at 1.70 V at ss, -40 C.
     - Serious
     - A two-stage Miller follower with a PMOS input pair, an NMOS second stage and a cascoded PMOS source
       load. No native follower was needed.
     - Rows buffer_phase_margin, window_top, window_bottom and ripple_rejection at their corners.
   * - S4
     - Ripple on VSS was never applied. vbe and the taps are referred to VSS, so a reference referred to the
       board's ground turns VSS ripple into an input.
     - Serious
     - vref is referred to the macro's VSS, as the pin table says. Every whole-converter bench returns the
       reference's source to the macro's VSS node behind its 2 ohm ground impedance.
     - Row ripple_conversion, with 10 mV pk-pk on VSS. ``ripple_ac`` prints the transfer from VSS.
   * - S5
     - One start phase samples one point of a clock-locked error, two conversions at 3.125 MHz see two of
       four phase states, the comparator averages ripple at 30 MHz, and code 128 at 27 C saturates the
       comparator.
     - Serious
     - ripple_rejection is referred to the comparator's input at its trip point, at three codes, from 10 kHz
       to 2 MHz. ripple_conversion runs at 1 MHz, at the whole MHz nearest the transfer's peak up to 5 MHz
       and at 30 MHz, the first conversion at the worst phase at the clock edges and the second at the
       opposite phase. The phase is set at the edge and not at the comparator's decision, which comes later
       by part of a ripple period at 3 to 5 MHz.
     - Rows ripple_rejection, ripple_conversion and ripple_conversion_30mhz.
   * - W1
     - V(128) on the cold VBE needs vref near 1.13 V, past the buffer's headroom, so ripple_rejection cannot
       reach its codes at a fixed temperature.
     - Moderate
     - The codes are reached by temperature (-40, 42 and 125 C), and vref moves by at most 8 mV to put the
       trip on the sensor's tap. The bench prints the move and gives no figure beyond 8 mV.
     - Row ripple_rejection.
   * - W2
     - One right code after power-up proves nothing, because the bias and vtop can still be moving.
     - Moderate
     - ``power_up`` prints the time after which every code of the run is within 1 LSB, with three codes after
       the ramp.
     - Row power_up at tt, ss_cold and ff_hot.
   * - W3
     - A bench may not take its operating point from another bench.
     - Moderate
     - ``ripple`` finds the peak frequency and the worst phase with its own .ac in the same run. comp's load is
       written in ``benches/comp_load.inc`` with the source of each figure, and supply_current stays the
       simulated current, with the logic's reported share stated apart.
     - Rows ripple_conversion and supply_current.
