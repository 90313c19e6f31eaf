Crossing runs
=============

Each block's shortest bench was run once outside CI at the crossings that the
specification's ranges allow beyond the three sign-off corners, with the drawn
core extracted. The runs were made by `make crossings` (crossings/run.sh with
crossings/guestrail.toml) on commit 28375f8, and the tables below were written
by reading each run's log in build/crossings/. The crossing corners are listed
first.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VIN
     - Temperature
     - Resistors and capacitors
   * - slow_cold_rlow
     - ss
     - 2.2 V
     - -40 C
     - low
   * - fast_hot_lowvin
     - ff
     - 2.2 V
     - 85 C
     - low
   * - fast_hot_rhigh
     - ff
     - 3.6 V
     - 85 C
     - high
   * - slow_cold_highvin
     - ss
     - 3.6 V
     - -40 C
     - high
   * - slow_cold_dropout
     - ss
     - 1.9 V
     - -40 C
     - high

The dropout bench sweeps VIN down from 3.6 V and reads the row at -40 and
85 C, so its temperature is the row's own. Every one of the 28 runs completed
and every row printed was met. The table gives the worst figure of each row at
each crossing as signoff printed it.

.. list-table::
   :header-rows: 1
   :widths: 22 20 40 10

   * - Row
     - Corner
     - Worst figure
     - Result

   * - bias_start
     - fast_hot_lowvin
     - 1 (at least 1)
     - met

   * - bias_start
     - fast_hot_rhigh
     - 1 (at least 1)
     - met

   * - bias_start
     - slow_cold_dropout
     - 1 (at least 1)
     - met

   * - bias_start
     - slow_cold_rlow
     - 1 (at least 1)
     - met

   * - dropout
     - fast_hot_lowvin
     - 70.805 mV (at most 200) temp=85
     - met

   * - dropout
     - fast_hot_rhigh
     - 75.604 mV (at most 200) temp=85
     - met

   * - dropout
     - slow_cold_rlow
     - 78.618 mV (at most 200) temp=85
     - met

   * - dropout
     - slow_cold_dropout
     - 83.965 mV (at most 200) temp=85
     - met

   * - ffwd_boost
     - fast_hot_lowvin
     - 1 (at least 1) esr=0.01
     - met

   * - ffwd_boost
     - fast_hot_rhigh
     - 1 (at least 1) esr=0.01
     - met

   * - ffwd_boost
     - slow_cold_highvin
     - 1 (at least 1) esr=0.01
     - met

   * - ffwd_boost
     - slow_cold_rlow
     - 1 (at least 1) esr=0.01
     - met

   * - ffwd_rest_startup
     - fast_hot_lowvin
     - 0 (at most 0)
     - met

   * - ffwd_rest_startup
     - fast_hot_rhigh
     - 0 (at most 0)
     - met

   * - ffwd_rest_startup
     - slow_cold_highvin
     - 0 (at most 0)
     - met

   * - ffwd_rest_startup
     - slow_cold_rlow
     - 0 (at most 0)
     - met

   * - overshoot
     - slow_cold_rlow
     - 10.4969 mV (at most 60) esr=0.01
     - met

   * - overshoot
     - fast_hot_rhigh
     - 13.7251 mV (at most 60) esr=0.01
     - met

   * - overshoot
     - fast_hot_lowvin
     - 14.0991 mV (at most 60) esr=0.01
     - met

   * - overshoot
     - slow_cold_highvin
     - 9.69956 mV (at most 60) esr=0.01
     - met

   * - pg_transient
     - fast_hot_lowvin
     - 0 (at most 0) esr=0.01
     - met

   * - pg_transient
     - fast_hot_rhigh
     - 0 (at most 0) esr=0.01
     - met

   * - pg_transient
     - slow_cold_highvin
     - 0 (at most 0) esr=0.01
     - met

   * - pg_transient
     - slow_cold_rlow
     - 0 (at most 0) esr=0.01
     - met

   * - phase_margin
     - slow_cold_highvin
     - 53.8472 deg (at least 45) esr=0.01 iload=0.01
     - met

   * - phase_margin
     - fast_hot_rhigh
     - 57.5045 deg (at least 45) esr=0.01 iload=0.01
     - met

   * - phase_margin
     - slow_cold_rlow
     - 63.3989 deg (at least 45) esr=0.01 iload=0.0001
     - met

   * - phase_margin
     - fast_hot_lowvin
     - 70.4547 deg (at least 45) esr=0.01 iload=0.01
     - met

   * - reenable_overshoot_1ma
     - slow_cold_rlow
     - 13.511 mV (at most 86)
     - met

   * - reenable_overshoot_1ma
     - slow_cold_highvin
     - 15.123 mV (at most 86)
     - met

   * - reenable_overshoot_1ma
     - fast_hot_lowvin
     - 15.212 mV (at most 86)
     - met

   * - reenable_overshoot_1ma
     - fast_hot_rhigh
     - 15.786 mV (at most 86)
     - met

   * - reenable_overshoot_noload
     - slow_cold_rlow
     - 18.248 mV (at most 60)
     - met

   * - reenable_overshoot_noload
     - fast_hot_lowvin
     - 25.799 mV (at most 60)
     - met

   * - reenable_overshoot_noload
     - slow_cold_highvin
     - 33.907 mV (at most 60)
     - met

   * - reenable_overshoot_noload
     - fast_hot_rhigh
     - 45.528 mV (at most 60)
     - met

   * - short_recovery
     - most
     - -0.002 mV (at least -36, 36) at slow_cold_highvin
     - met

   * - short_recovery
     - most
     - 0 mV (at least -36, 36) at fast_hot_lowvin
     - met

   * - short_recovery
     - most
     - 0 mV (at least -36, 36) at fast_hot_rhigh
     - met

   * - short_recovery
     - most
     - 0 mV (at least -36, 36) at slow_cold_rlow
     - met

   * - startup
     - fast_hot_rhigh
     - 6.66133 us (at most 30)
     - met

   * - startup
     - fast_hot_lowvin
     - 6.94333 us (at most 30)
     - met

   * - startup
     - slow_cold_highvin
     - 7.99969 us (at most 30)
     - met

   * - startup
     - slow_cold_rlow
     - 9.93477 us (at most 30)
     - met

   * - undershoot
     - slow_cold_highvin
     - 12.6055 mV (at most 60) esr=0.01
     - met

   * - undershoot
     - slow_cold_rlow
     - 13.427 mV (at most 60) esr=0.01
     - met

   * - undershoot
     - fast_hot_lowvin
     - 20.8574 mV (at most 60) esr=0.01
     - met

   * - undershoot
     - fast_hot_rhigh
     - 21.3691 mV (at most 60) esr=0.01
     - met


The window bench's threshold rows take 30 mismatch samples, which
crossings/run.sh does not run, so the crossings give the thresholds without
mismatch. They are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - UV threshold
     - OV threshold

   * - slow_cold_rlow
     - -7.3306 %
     - 7.3917 %

   * - fast_hot_lowvin
     - -7.2922 %
     - 7.3474 %

   * - fast_hot_rhigh
     - -7.6208 %
     - 7.6849 %

   * - slow_cold_highvin
     - -7.6733 %
     - 7.7435 %


The accuracy rows hold at tt in CI. Their 30 mismatch samples were also run
once at slow_cold and fast_hot with `signoff sim signoff/guestrail.toml accuracy
--corner CORNER --samples 30` on commit 03883f0, whose circuit is that of
28375f8.

.. list-table::
   :header-rows: 1

   * - Corner
     - accuracy_high (mean + 3 sigma)
     - accuracy_low (mean - 3 sigma)
     - Result
   * - slow_cold
     - 1.485 % at -40 C
     - -0.846 % at -40 C
     - met
   * - fast_hot
     - 1.421 % at 85 C
     - -0.808 % at -40 C
     - met

The limit cycle that the review of the feed-forward change found at slow,
-40 C and 3.6 V with 1 mA (finding F3) is held by the row ffwd_rest_startup at
slow_cold_highvin above, which counted no boost after start-up.

Current limit at the crossings
------------------------------

The short bench ran once at the four crossings of its list with the current
limit of this release on the schematic (commit 9f1a80c, before the limit's
Miller capacitor of doc/failures.rst entry 38, which leaves the settled
current unchanged). The table gives the settled current into the 1 Ohm short,
which the own row short_current holds to 17.5 to 32.5 mA, and the peak VIN
current at start-up.

.. list-table::
   :header-rows: 1

   * - Corner
     - Short current
     - Start-up inrush
     - Result
   * - slow_cold_rlow
     - 27.0 mA
     - 28.8 mA
     - met
   * - fast_hot_lowvin
     - 27.8 mA
     - 29.0 mA
     - met
   * - fast_hot_rhigh
     - 21.3 mA
     - 22.7 mA
     - met
   * - slow_cold_highvin
     - 20.7 mA
     - 22.4 mA
     - met

The resistor corner sets most of the spread, because the limit follows the
poly's absolute value.

Run-time comparisons
--------------------

The accuracy and load-step mismatch benches were shortened to hold the CI
time. The runs below compare each shortened bench with the one it replaced,
outside CI, and were written by reading each run's log.

The accuracy bench reads its four settled levels from one transient in which
the supply and the load are stepped, as before, but its time step may now grow
to 50 ns in place of 20 ns. The figures are averages over settled windows, so
they do not change. With 1 us steps one mismatch sample at -40 C ran away
after the load edge (VFB at -1.6 V). With 200 ns steps, the limit first
chosen, sample 24 at -40 C ran away in the clean-clone CI run of commit 69c28f7
(VOUT 235% low) on the circuit with the new current limit, and the same deck
with 100, 50 or 20 ns steps gave -0.3849%. The limit is therefore 50 ns. The
table below was run on the circuit of commit 79329de with the seed of each
sample, with 20 and 200 ns steps.

DC operating points at the same four conditions, with the load as a resistor
(18 kOhm and 180 Ohm), were tried in place of the transient and are not used.
In the 30 runs of samples 1 to 10 at -40, 27 and 85 C, ngspice needed gmin
stepping at 81 of the 120 points, and 10 runs were void: 9 ended on a false
point (VOUT from 0 to 4.15 V, once with VFB at -559 V) and 1 stopped on an
overflow in the res_xhigh_po body model. Direct Newton iteration stalled on the
hysteresis of the window comparators and on the error amplifier. Without gmin
and source stepping, ngspice's own fallback, a 10 us transient, returned
points up to 2.4% high, which a window on VOUT does not catch. Where they
converged, the DC points serve as a reference in the table below, which gives
the error figures in percent.

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - High, 20 ns
     - High, 200 ns
     - High, DC
     - Low, 20 ns
     - Low, 200 ns
     - Low, DC
   * - tt
     - 0.2547
     - 0.2547
     - 0.2541
     - -0.2174
     - -0.2174
     - -0.2171
   * - slow_cold
     - 0.1649
     - 0.1649
     - 0.1649
     - -0.2436
     - -0.2436
     - -0.2428
   * - fast_hot
     - 0.8108
     - 0.8108
     - 0.8086
     - -0.1769
     - -0.1769
     - -0.1766
   * - tt -40 C, sample 1
     - 0.0681
     - 0.0681
     - 0.0680
     - -0.3693
     - -0.3693
     - -0.3685
   * - tt -40 C, sample 2
     - 0.0514
     - 0.0514
     - 0.0514
     - -0.3846
     - -0.3846
     - -0.3837
   * - tt 27 C, sample 1
     - 0.1456
     - 0.1456
     - 0.1454
     - -0.3419
     - -0.3419
     - -0.3412
   * - tt 27 C, sample 2
     - 0.1158
     - 0.1158
     - 0.1158
     - -0.3713
     - -0.3713
     - -0.3704
   * - tt 85 C, sample 1
     - 0.3625
     - 0.3625
     - 0.3621
     - -0.3209
     - -0.3209
     - -0.3201
   * - tt 85 C, sample 2
     - 0.3229
     - 0.3229
     - 0.3227
     - -0.3586
     - -0.3586
     - -0.3577

The two step limits agree to the last printed digit, and over all 90 runs of
the rows they give the same 3 sigma figures (1.0911% and -0.8320%). The
transient reads up to 0.0022% (39 uV) above the DC point after the supply
rises at 0.1 mA, and up to 0.0009% below it after the supply falls at 10 mA,
because its windows end 20 us after each supply ramp, where VOUT is still
settling by some tens of uV.

The 30 mismatch samples of the load step run the loadstep_mc bench, whose
record is that of the loadstep bench up to a rising edge at 85 us, with the
falling edge at 110 us and the end at 130 us. Its rest window is the 30 us
before the rising edge (measure.py's ``--rest-before``). The locked rows keep
the full record. The table compares the two records in millivolts.

.. list-table::
   :header-rows: 1

   * - Run
     - Undershoot, 260 us
     - Undershoot, 130 us
     - Overshoot, 260 us
     - Overshoot, 130 us
     - Rest boosts
   * - tt
     - 14.7101
     - 14.7102
     - 11.0875
     - 11.0894
     - 0, 0
   * - tt, sample 1
     - 15.1652
     - 15.1652
     - 11.5207
     - 11.5218
     - 0, 0
   * - tt, sample 2
     - 15.1663
     - 15.1661
     - 11.2729
     - 11.2743
     - 0, 0
   * - worst of 30 samples
     - 15.657
     - 15.6565
     - 11.816
     - 11.8172
     - 0, 0

The overshoot of the short record is 1 to 2 uV larger, because its falling
edge comes 25 us after the rising edge, where VOUT at 10 mA is still some
3 uV below its final level.

The CPU time of one run, measured with the two versions side by side on the
shared machine (ngspice alone, one thread), is given below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in a sign-off
     - Before
     - Now
     - Saved
   * - accuracy
     - 90
     - 34 s
     - 9 s
     - about 37 CPU minutes
   * - loadstep, mismatch samples
     - 30
     - 114 to 130 s
     - 58 to 71 s
     - about 28 CPU minutes
