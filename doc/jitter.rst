=========================
Converter period jitter
=========================

1. Estimate
===========

The spike period is the ramp time T = C * 0.75 * vdd / I plus the dead time.
Noise moves the charge that the node collects over a ramp, the level it
starts from and the level at which the comparator trips, and each of these
moves the period. ngspice has no periodic noise analysis and its devices are
silent in transient, so the jitter given here is an estimate from .noise
analyses of the blocks at fixed operating points. It is not a measured
jitter.

Each source is turned into a time error of one period, and the sources are
added in quadrature. The table below lists them with the block bench that
gives each figure and its conversion to time. S is a one-sided current
density in A^2/Hz, sigma_v a voltage in V rms, and C(vdd/4) and C(vdd) the
node capacitance at the trip level and at the reset level.

.. list-table::
   :header-rows: 1

   * - Source
     - Bench
     - Figure
     - Sigma of the period
   * - Photodiode path (pin amplifier, common gate, steering pair, bias, cal = 0)
     - jitter_path
     - S, white density with the same charge variance over one ramp
     - sqrt(S * T / 2) / I
   * - Rest of the node (integrator at code 16 with the reset open, comparator input, wire)
     - jitter_path
     - S, as above
     - sqrt(S * T / 2) / I
   * - Comparator with the threshold divider
     - jitter_comparator
     - sigma_v, input noise over the band that the comparator follows
     - sigma_v * C(vdd/4) / I
   * - Reset switch and node
     - jitter_reset
     - sigma_v, node noise with the switch closed
     - sigma_v * C(vdd) / I
   * - Shot noise of the photocurrent
     - none
     - S = 2qI
     - sqrt(q * T / I)

The shot noise of the photocurrent belongs to the signal, not to the circuit.
It is listed on its own and then added to the circuit's sum. It gives
1/sqrt(N) for N electrons per ramp, whatever the current.

``make jitter`` runs the three benches once at tt, slow and fast (schematic),
and ``bench/jitter.py`` combines the figures of their run logs into
``doc/jitter_table.rst``. The script stops with an error when a figure is
missing or unreadable, or when a bench printed an error.

2. Benches
==========

2.1 Node current noise
----------------------

The node is held at 0.625 vdd, halfway down the ramp, by two voltage sources
at the same level. One carries the photodiode path of bias_mirror, the other
the integrator at code 16 with its reset open, the comparator input and
3 fF of wire. The current of each source is sensed as a voltage and is the
.noise output, so the two parts are read apart. The bench prints the path's
operating point at each current (pin level, common-gate current, its
saturation margin and gate level) and gives no noise figure when the
common-gate current is more than 1% off the input, the margin is negative or
the gate is within 0.1 V of vdd.

The path's noise is not white. The pin loop holds the pin at low frequency,
so there the noise of the pin amplifier and the common-gate device hardly
reaches the node. Above the loop's bandwidth it does, through the pin
capacitance. The charge that one ramp of length T collects therefore has the
variance

   sigma_Q^2 = integral of S(f) * (sin(pi f T) / (pi f))^2 df

which is S * T / 2 for white noise. The bench takes the kernel exactly up to
10/T and by its mean, 1/(2 pi^2 f^2), above 10/T, from 10 Hz to 10 GHz, and
prints the white density with the same variance. The path's figure is
settled by 1 GHz. The rest of the node is not, because much of its noise is
fast charge noise of the kind that section 4 finds in the reset figure.
Stopping at 1 GHz lowers its density at 1 uA (tt) from 83 to 64 fA/rtHz,
and the full band to 10 GHz is kept.

The same bench measures the node capacitance at 100 kHz on nine levels from
vdd/4 to vdd. The value at vdd/4 converts the comparator noise, the value at
vdd converts the reset noise, and the mean over the nine levels sets T.

2.2 Comparator
--------------

The comparator sits on the real threshold divider and drives the pulse
generator's input inverter, as in the converter. The node input is set by
bisection so that the output sits at mid-supply, where the linearised gain
is the one that matters, and .noise gives the noise referred to the node
input. A second comparator on a noiseless threshold gives its own share.

The band is taken from the ramp, as the wider of two figures. The first is
1/(2 lag), where the lag runs from the moment a quiet ramp passes the static
trip level to the output at mid-supply. The second is measured on 60 ramps
with 40 nV/rtHz of white noise added at the input (a seeded Gaussian sample
every 0.5 ns). The spread of the first output rise, times the ramp rate, is
the input noise that the comparator acts on, and its square over (40 nV)^2
is the band. The ramps fall at I/C with C = 1.1 pF. The input density of
.noise is then taken from 10 Hz up to the band.

The lags are 13.2 to 14.8 ns at 30 nA and 4.2 to 5.2 ns at 3 uA, so
1/(2 lag) is 34 to 118 MHz. The noisy ramps give 40 to 179 MHz and are the
wider in seven of the nine cases (section 5). Their band rests on the
variance of 60 samples and scatters from run to run. Two runs that differed
only in the noise samples gave 48 and 87 MHz at slow and 1 uA, which moves
the comparator's noise by about a third.

The bench also prints the whole output noise divided by the low-frequency
gain. That figure counts the peaking of the two stages near 30 MHz in full,
and it swings from 174 uV (slow) to 501 uV (tt), so it is listed but not
used.

2.3 Reset
---------

With reset_n held low through 1 kOhm, the node at code 16 is held at vdd
through the reset switch. Its .noise output from 1 kHz to 100 GHz, integrated,
is the noise left on the node when the switch opens. The bench checks that
the node is within 1 mV of vdd and that the switch has its full gate drive.
For comparison the script gives kT/C with C(vdd) at the bench's temperature.

3. Results
==========

The circuit's jitter is 292 to 711 ppm of the ramp time over the three
corners and currents (section 5). The comparator gives 73 to 96% of the
variance, and its relative share is simply its input noise over the swing,
201 to 618 uV against 0.75 vdd. It grows with the current, because a faster
ramp leaves the comparator less time to average its own noise. The path, the
rest of the node and the reset switch each give 56 to 120 ppm. The exception
is fast at 30 nA, where the rest of the node gives 205 ppm and the comparator
64% of the variance. There the integrator and the comparator input carry
low-frequency noise at 85 C, where the node leaks nanoamperes (design
failure 7), and the 38 us ramp collects it.

The photocurrent's own shot noise gives 412 ppm (tt), 457 ppm (slow) and
375 ppm (fast), about as much as the circuit. With it the total is 505 to
822 ppm.

4. Assumptions and limits
=========================

The estimate rests on these assumptions:

- The sources are independent of one another and from one period to the
  next. Every period starts from a reset, so a trip error does not carry
  into the next period.
- Noise below 10 Hz is drift over a record of about 0.1 s and is not
  counted.
- The comparator's band is the wider of two estimates, and the input
  density is taken over it as if all of its noise entered at the input.
  Above the comparator's own bandwidth (6 to 8 MHz at the trip point) that
  density is mostly the second stage's noise referred back through a falling
  gain, so the figure leans high.
- The reset figure of .noise is 1.6 times kT/C at every corner. The excess
  lies above about 300 MHz, past the switch's own corner, and part of it may
  not be held when the switch opens, while part of it overlaps the fast
  charge noise of the rest of the node. The whole .noise figure is used.
- T is the ramp alone. The dead time (about 10 ns) is left out, which
  overstates the ppm figures by up to 3% at 3 uA.
- The comparator's ramp uses C = 1.1 pF at every corner, while the node
  carries 944 to 1143 fF at vdd.

These are not counted:

- the noise of the pulse generator's starved delay, which adds to the dead
  time of each period,
- noise on the supply and on the bench's bias current, whose sources are
  noiseless,
- mismatch.

The figures come from schematics, not from the extracted core.

5. Figures
==========

.. include:: jitter_table.rst
