Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix.

Bias reference at 1/3 of vdd
   The first vpp_bias forced 1/3 of vdd across the resistor and gave I_ref = 2.3 uA. The tap of the vdd divider
   was on the wrong unit. It was moved to one unit below vdd, so 2/3 of vdd is forced.

Bias kick overshoot
   A kick that pulled the mirror gate line to ground for 20 ns drove both outputs to 62 uA, twelve times the
   target, and the consumers saw the overshoot. The kick is now a transmission gate that ties the mirror gate to
   the resistor node for about 18 ns, so the reference PMOS runs as a diode into its resistor and the current
   starts near (vdd - VSG) / R.

Bias loop without compensation
   The OTA output node alone set the dominant pole too low against the mirror pole, and the loop rang. Miller
   compensation of 0.2 pF with a 30 kOhm zero resistor was added.

Divider lag from resistor capacitance
   Divider units 1 um wide lagged VPP by about 200 mV at a slope of 1 V/us because of the resistors' own
   capacitance. The units were narrowed to 0.35 um (3.2 fF a unit in the kit's model).

Comparator hysteresis of the wrong sign
   Cross-coupled loads in the first stage with a ratio below 1 gave no hysteresis. The ratio must be above 1, and
   5:4 at L = 0.5 um is used.

Comparator current with en low
   The first comparator drew about 45 nA with en low because its ibias and load nodes floated. Pull-downs,
   pull-ups and a source switch in the second stage remove it. What remains at ff and 85 C (about 250 nA) is
   leakage of minimum-length logic gates.
