og_core drift over mismatch
===========================

The kit draws each PNP unit's IS and XTI together, so Q1's draw tilts VREF through the gain G of the
core. og_core therefore runs Q1 at p times the current of Q2's eight units, and the sizing holds its
predicted worst of 200 dies at or below 34 ppm/K against the 36 ppm/K of core_drift_mc on 40 samples.
This study checks that prediction on more samples than sign-off draws.

Run
---

``signoff sim signoff/og_vref.toml core_drift --samples 300`` on the extracted og_core of the p landing
(default design: W3p40 at 1 µA, p = 3, og_core 330.83 × 163.95 µm), in a clean clone, outside CI. Sign-off
draws samples 1 to 300 at tt and at ff_hot with its own fixed seeds, 600 drift runs in all. The figures
below come from that run's spec/values.csv.

Results
-------

.. list-table:: Box drift of VREF over −40 to 125 °C, 300 mismatch samples at each corner
   :header-rows: 1

   * - Corner
     - Mean, ppm/K
     - Standard deviation, ppm/K
     - Worst, ppm/K
     - Samples over 36 ppm/K
   * - tt
     - 23.81
     - 2.19
     - 33.19 (sample 204)
     - 0
   * - ff_hot
     - 23.78
     - 2.05
     - 32.34 (sample 204)
     - 0

No sample of the 600 exceeds 36 ppm/K, and none exceeds 34 ppm/K. The nominal drift of the same
netlist is 21.80 ppm/K at tt and 21.45 ppm/K at ff_hot.

The tool's prediction for the same design, from its ideal loop with every tilt term drawn at its
sigma (20 sets of 200 dies, seed 1), is a mean of 23.93 ppm/K, a standard deviation of 2.65 ppm/K and a
median worst of 200 dies of 33.7 ppm/K. The mean agrees within 0.2 ppm/K. The prediction's spread is
about a quarter wider than the simulated one, so its worst die errs on the safe side.

For comparison, 200 samples of the earlier og_core (p = 1, cascodes on node A) on seeds 20261225 to
20261324 at tt and ff_hot drifted 25.7 ppm/K on average with a standard deviation of 3.65 ppm/K, and 3 of
them exceeded 36 ppm/K (worst 36.65 ppm/K at tt, seed 20261292). That draw stood as
ourgauge:draw:core_drift_mc in the pending list, and this study closes it.
