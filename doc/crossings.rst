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
