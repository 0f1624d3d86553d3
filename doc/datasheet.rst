Ullage thermal monitor
======================

The ullage thermal monitor is an on-die temperature sensor macro for SKY130. It reads junction temperature as an
8-bit code at 100 kS/s, one conversion every ten cycles of a 1 MHz clock, from -40 to 125 C with the supply from
1.71 to 1.89 V.

A PTAT current biases a pair of substrate PNPs (sky130_fd_pr__pnp_05v5_W3p40L3p40), whose base-emitter voltage
falls by about 1.93 mV/K. A successive-approximation loop compares that voltage with the taps of a resistor string,
one bit each clock. The string is driven by a unity-gain buffer from the 0.9 V reference pin and never from VDD,
so supply ripple and steps move neither the thresholds nor the code. The code rises with temperature, and you
convert it to degrees with a two-point trim and a fixed curvature correction.

Every figure on this page names the run that made it and says whether it comes from the model, from schematics,
or from the extracted layout of the comparator and the reference buffer.

Pins
----

The macro has two parts: the analog core (``thermal_monitor``) and the SAR logic (``sar_control``), which you
connect through comp and trial[7:0].

.. list-table:: Analog core
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - Analog supply, 1.71 to 1.89 V
   * - VDDD
     - supply
     - Select driver supply, tied to VDD. The macro filters it (20 kohm into about 54 pF) before the
       drivers.
   * - VSS
     - supply
     - Ground and substrate
   * - vref
     - input
     - 0.9 V reference, referred to this macro's VSS. Return the reference's source to the VSS pin, because
       VBE and the taps are referred to it. The benches drive vref through 1 kohm.
   * - trial0 to trial7
     - input
     - Trial code from the SAR logic
   * - comp
     - output
     - High while the DAC level is above VBE

.. list-table:: SAR logic
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 1 MHz conversion clock
   * - rst_n
     - input
     - Asynchronous reset, active low
   * - comp
     - input
     - Comparator decision from the analog core
   * - trial[7:0]
     - output
     - Trial code to the analog core
   * - code[7:0]
     - output
     - Result of the last conversion
   * - done
     - output
     - High for one clock when code is updated

Operation
---------

After rst_n is released the logic starts a conversion at the next rising edge of clk and runs conversions back to
back. After a supply ramp of 10 us, the first conversion that starts once the ramp has ended gives a right
code, so allow one conversion after the ramp before you use a code (``power_up``: 11.5 us from the ramp's end to
the first right done at tt, ss_cold and ff_hot, with the reset released 2 us into the ramp).

.. list-table:: Conversion timing
   :header-rows: 1
   :widths: 20 80

   * - Edge of clk
     - Action
   * - 0
     - The first trial, 1000_0000, is applied to the string
   * - 1 to 8
     - Each edge keeps or clears bit 8 - n by the comparator and sets the next lower trial bit. Edge 8 decides
       bit 0.
   * - 9
     - code is updated and done is high for one cycle. The next conversion starts at the following edge.

Each decision has one clock period. The DAC settles to a quarter LSB within 306 ns and the comparator decides
within 356 ns after an overload of the other sign, both at their slowest corner (``dac_settling`` and
``comparator_delay`` in the sign-off run named below).

Transfer
--------

Tap k of the window is V(k) = vtop (484 - k) / 512, from V(0) = 0.8508 V down to V(256) = 0.4008 V with vtop at
0.9 V. One LSB is 0.9 V / 512 (1.758 mV, about 0.91 C at the typical slope). The code is
floor((V(0) - VBE) / LSB), clipped to 0 and 255, and -40 C and 125 C read near codes 36 and 217 at the typical
corner. Always use the centred reading, code + 0.5.

To convert a code to temperature:

1. Read the codes c1 and c2 at two known temperatures T1 near -15 C and T2 near 95 C, and store them.
2. Take the linear estimate

   T_lin = T1 + (code - c1) (T2 - T1) / (c2 - c1)

   (the half codes of the centred reading cancel here).
3. Correct the PNP's curvature with the fixed coefficient k = 3.395e-4 per C:

   T = T_lin - k (T_lin - T1) (T_lin - T2)

k was fitted from the sensor's VBE at the typical corner, and every part uses the same value. The trim points
must be near -15 and 95 C, where the correction was fitted.

.. figure:: datasheet_code.png

   Code against temperature at the typical corner: the model's line (``model_accuracy``) with the conversions
   on transistors from ``convert`` at tt and from ``model_agreement`` at every corner.

Electrical characteristics
--------------------------

The figures are from the sign-off run ``signoff run signoff/ullage.toml -j 8`` on 2026-12-25 (23 min 6 s wall on
eight cores, SIGNOFF PASS, output kept in ``build/runs/full9``), which simulates the comparator and the reference
buffer as extracted from their layouts and the bias, sensor, string and select drivers as schematics. Typical is the tt corner at 1.8 V and 27 C unless the row says
otherwise. Minimum and maximum are over the five corners (tt, ss_cold, ss_hot, ff_hot, ff_cold) and the row's
temperatures and supplies.

Source: **E**, the comparator and the reference buffer extracted from their layouts (Magic, capacitance only)
with the bias, sensor, string and select drivers as schematics; **S**, schematics alone; **M**, the Python
model, whose parameters come from block simulations of the schematics at the same corner; **F**, the stock
OpenROAD flow on the routed SAR logic. Each figure names its bench in the run above, and the row of the
specification that holds it where there is one.

.. list-table:: Electrical characteristics
   :header-rows: 1
   :widths: 30 24 8 8 8 7 15

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source (bench)
   * - Supply voltage
     -
     - 1.71
     - 1.80
     - 1.89
     - V
     - specification
   * - Junction temperature
     -
     - -40
     -
     - 125
     - C
     - specification
   * - Resolution
     -
     -
     - 8
     -
     - bit
     -
   * - Conversion rate
     - 1 MHz clock, ten cycles a conversion
     -
     - 100
     -
     - kS/s
     -
   * - Supply current, analog core and select drivers
     - tt, converting, -40 to 125 C, 1.71 to 1.89 V (typ 27 C, 1.8 V)
     - 72.5
     - 91.6
     - 114.8
     - uA
     - E (convert, row supply_current)
   * - Supply current, SAR logic
     - slow Liberty (ss_100C_1v60), 1 MHz, default activity, 1.8 V
     -
     - 1.14
     -
     - uA
     - F (logic_flow, the flow's power report)
   * - Code at -40 C
     - every corner
     - 35
     - 36
     - 36
     -
     - E (convert)
   * - Code at 125 C
     - every corner
     - 216
     - 217
     - 218
     -
     - E (convert)
   * - Code error against the ideal quantiser of its own VBE and taps
     - every corner; typ tt, 27 C
     - 0.08
     - 0.14
     - 0.45
     - LSB
     - E (convert, rows conversion_typical and conversion_corners)
   * - Code error after an overload of the other sign
     - ss_cold, three temperatures
     - 0.04
     -
     - 0.10
     - LSB
     - E (convert, row conversion_overload)
   * - Code shift after a 1.71 to 1.89 V supply step with a 1 us edge
     - every corner
     -
     - 0
     - 0
     - LSB
     - E (supply_step)
   * - Code shift after a 1.89 to 1.71 V supply step with a 1 us edge
     - every corner
     -
     - 0
     - 0
     - LSB
     - E (supply_step, row supply_step_down)
   * - Code shift with 40 mV pk-pk on VDD and VDDD and 10 mV pk-pk on VSS
     - tt, ss_cold and ff_hot at 1 and 5 MHz, tt at 30 MHz
     -
     - 0
     - 0
     - LSB
     - E (ripple, rows ripple_conversion and ripple_conversion_30mhz)
   * - Supply transfer to the comparator's input, 10 kHz to 2 MHz
     - tt, ss_cold and ff_hot at -40, 42 and 125 C
     - -40.7
     - -37.7
     - -37.5
     - dB
     - E (ripple_ac, row ripple_rejection)
   * - V(0), tap 0 above VSS
     - every corner
     - 0.85043
     - 0.85048
     - 0.85048
     - V
     - E (convert, row window_top)
   * - V(256), tap 256 above VSS
     - every corner
     - 0.40059
     - 0.40069
     - 0.40069
     - V
     - E (convert, row window_bottom)
   * - Temperature error after two-point trim and curvature correction, quantisation included
     - every corner, -40 to 125 C
     - 0.98
     - 1.03
     - 1.11
     - C
     - M (model_accuracy, row trimmed_inaccuracy)
   * - Temperature error after two-point trim alone, quantisation included
     - every corner, -40 to 125 C
     - 1.83
     - 1.83
     - 2.12
     - C
     - M (model_accuracy)
   * - Reading noise, quantisation excluded, estimate from .noise
     - every corner, 125 C
     - 0.066
     - 0.069
     - 0.072
     - C rms
     - M (model_accuracy, row reading_noise)
   * - Model code less the transistors' code
     - every corner, -20, 45 and 100 C
     - 0
     - 0
     - 0
     - LSB
     - M against E (model_agreement)
   * - VBE slope between the trim points
     - every corner
     - -1.930
     - -1.927
     - -1.924
     - mV/C
     - S (model_accuracy)
   * - VBE sigma from mismatch, 40 samples
     - tt, -40 C and 125 C
     - 2.05
     -
     - 2.15
     - mV
     - S (pnp, rows vbe_cold_sigma and vbe_hot_sigma)
   * - Margin of VBE inside the window (V(20) less VBE at -40 C, VBE less V(235) at 125 C)
     - every corner
     - 28.0
     -
     - 32.3
     - mV
     - S (pnp, rows pnp_cold_margin and pnp_hot_margin)
   * - String INL, end fit, worst of 40 samples
     - tt
     -
     -
     - 0.12
     - LSB
     - S (string_inl)
   * - Comparator offset sigma, 40 samples
     - tt, -40 and 125 C, 0.4 and 0.85 V, 1.71 and 1.89 V
     - 2.48
     -
     - 2.53
     - mV
     - E (comparator_offset)
   * - Comparator noise, 1 Hz to 10 MHz, estimate from .noise
     - every corner, 0.4 and 0.85 V (typ tt, 0.4 V)
     - 0.052
     - 0.064
     - 0.078
     - mV rms
     - E (comparator_noise)
   * - Comparator delay, 0.88 mV overdrive
     - ss_cold and ss_hot, 0.4 and 0.85 V
     - 130
     -
     - 173
     - ns
     - E (comparator_delay)
   * - Comparator recovery after 110 mV of the other sign
     - ss_cold and ss_hot, 0.4 and 0.85 V, and inn on the sensor
     - 279
     -
     - 355
     - ns
     - E (convert, rows comparator_recovery*)
   * - DAC settling to a quarter LSB
     - ss_hot and ss_cold, steps of 64 and 128 codes
     - 219
     -
     - 306
     - ns
     - E (dac_settling)
   * - Return of vbe within a quarter LSB after a clock edge
     - every corner
     - 52
     - 102
     - 119
     - ns
     - E (convert, row vbe_return)
   * - Reference buffer phase margin
     - every corner
     - 68.5
     - 72.3
     - 74.5
     - deg
     - E (buffer_stability)
   * - Reference buffer offset sigma, 40 samples
     - tt
     -
     - 1.53
     -
     - mV
     - E (buffer_offset)
   * - Bias start-up time to 1% after a 10 us supply ramp
     - every corner
     - 10.00
     - 10.06
     - 10.76
     - us
     - S (bias_startup)
   * - Start-up branch current once the core runs
     - ff_hot, 20 us
     -
     -
     - 4.9e-5
     - uA
     - S (bias_startup)

The model bench sweeps temperature itself, so its corners differ only in process and supply: ss_cold and ss_hot
give the same VBE curve, window and noise, and so do ff_hot and ff_cold. Their trimmed errors differ by the
string's mismatch draw. Typical is the tt figure of each row.

The supply current is what one convert run simulates on transistors, the analog blocks and the select drivers,
and its maximum is at tt, 125 C and 1.89 V. The SAR logic runs in d_cosim during these simulations and draws no
simulated current. Its share comes from the flow's power report for the routed logic at the slow Liberty
(ss_100C_1v60, 2.06 uW, 1.14 uA at 1.8 V, with OpenSTA's default activity at 1 MHz), from ``logic_flow`` in the
same run, and is not a simulation. The total is the two added, 114.8 uA simulated plus 1.14 uA reported, taken at
different conditions.

The noise figures are estimates from small-signal .noise runs, because ngspice has no periodic noise analysis.

Accuracy
--------

The trimmed error is computed by the Python model in ``model/``, whose VBE against temperature is fitted from the
sweep that the pnp bench prints at each corner and whose window, offsets and string INL come from block
simulations at the same corner. The model is checked against the whole converter on transistors at -20, 45 and
100 C (row model_agreement). No simulation at those temperatures reaches the model: the sweep leaves them out
and the comparator's offset there is interpolated from -40, 40 and 125 C.

.. figure:: datasheet_error.png

   Error after two-point trim at -15 and 95 C and the curvature correction, quantisation included, at each
   corner (``model_accuracy``). The quantiser makes the error a sawtooth, so each band spans its least and
   greatest value in 5 C steps. The dashed lines are the 2 C limit of the stretch row.

.. figure:: datasheet_vbe.png

   VBE against temperature at each corner, and its difference from the typical corner, from the bias and
   sensor schematics (``model_accuracy``). The slow corners lie on each other, and so do the fast ones.

.. figure:: datasheet_offset.png

   Comparator offset, 40 mismatch samples at tt, -40 C, 0.4 V and 1.71 V, the combination with the largest
   sigma (2.53 mV), on the extracted comparator (``comparator_offset``).

Supply rejection
----------------

The string is driven from vref, the tree's PMOS wells sit on vtop, the select drivers run from a filtered branch
of VDDD, and the bias holds its gate lines to their rails, so ripple on the supplies reaches the comparator's
two inputs only as the common charge of the comparator's own pair, which cancels while the two source
resistances stay alike. Return the reference's source to the macro's VSS pin, because the code reads VBE and the
taps against VSS and ripple between the reference's return and VSS is read as input.

In the sign-off run named below, the transfer from VDD and VDDD to the comparator's input was at most -37.5 dB
from 10 kHz to 2 MHz (``ripple_ac``, tt, ss_cold and ff_hot at -40, 42 and 125 C), and conversions with 40 mV
pk-pk on VDD and VDDD and 10 mV pk-pk on VSS read the same code as a clean one at 1 and 5 MHz at tt, ss_cold and
ff_hot and at 30 MHz at tt (``ripple``). The first ripple conversion starts at the phase at which the transfer's
error is largest at the clock edges and the second at the opposite phase. A 1 us supply step across the late
decisions of a conversion did not move the code from 1.71 to 1.89 V or from 1.89 to 1.71 V at any corner
(``supply_step``). Ripple above about 5 MHz rises toward -13.6 dB at 30 MHz in ``ripple_ac``. At 30 MHz the
comparator averages the ripple, but the sensor rectifies part of it and lowers VBE. A reading that lies near a
code boundary can then read one code higher than a clean conversion, and it did so at ss_cold, -40 C, in a
review's run of the whole converter.

Reference buffer and bias
-------------------------

.. figure:: datasheet_loop.png

   Loop gain and phase of the reference buffer into the string, mux and comparator load at each corner, on the
   extracted buffer (``buffer_stability``).

.. figure:: datasheet_startup.png

   Bias current against its final value during and after a 10 us supply ramp at each corner
   (``bias_startup``).

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - comparator
     - 5529.0 um2 (47.31 x 116.86 um)
     - drawn, ``signoff run signoff/comparator.toml`` (run kept in ``build/runs/comparator9``)
   * - ref_buffer
     - 9255.7 um2 (73.40 x 126.10 um)
     - drawn, ``signoff run signoff/ref_buffer.toml`` (run kept in ``build/runs/ref_buffer9``)
   * - sar_control
     - 60 x 60 um die, 2409.8 um2 core, 157 cells
     - the stock OpenROAD flow on sky130hd (``logic_flow``)

The bias, sensor, string, mux and select drivers are not drawn yet, so the macro's total area is not known.

Both input pairs and both mirror loads are drawn so that each half takes every place in its rows once, with two
dummy fingers a side on each row's own diffusion, so diffusion stress (sa, sb), which the extraction does not
carry, moves both halves alike. The first stage of each cell, simulated finger by finger with the drawn sa and sb
and without them, gives the same trip point within the 1 uV resolution of the search at tt, ss_cold and ff_hot
(rows stress_offset at 0.40 and 0.85 V and stress_offset_buffer, limit 0.2 mV, in the two runs above). Every
diffusion lies within 8.73 um (comparator) and 11.13 um (buffer) of a tap contact, against the 15 um of the kit's
latch-up rules, as ``make layout`` prints from the drawn shapes.

.. image:: comparator_layout.png
.. image:: ref_buffer_layout.png

Limits of this data
-------------------

- The bias, sensor, string, mux and select drivers are simulated as schematics with estimated wire loads.
- The drawn cells were checked for DRC (the kit's KLayout deck and Magic) and LVS (netgen). Diffusion stress
  is held by the stress rows on the first stages alone; the other devices' stress, well proximity, antenna and
  density were not checked.
- Noise and the trimmed error come from the model and .noise runs, not from transient simulation.
- The supply impedance of the benches is 2 ohm on VDD and VDDD together and 2 ohm on VSS, with no inductance.
  The ripple runs place the worst phase at the clock edges, not at the comparator's decision.
- The curves are drawn by ``doc/plot_datasheet.py`` from the run folders of the sign-off run above. It needs
  matplotlib (``python3 -m pip install matplotlib``).
