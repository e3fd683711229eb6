.. ----------------------------------------------------------------------
.. crossings.rst  block benches at the crossings of the ranges
.. ----------------------------------------------------------------------

==================
wavcdr crossings
==================

1. Corners
==========

The locked corners pair slow devices with a low supply and wcs passives, and
fast devices with a high supply, cold, and bcs passives. The crossings below
pair them the other ways the specification's ranges allow. `make crossings`
runs every block bench except the whole-loop ones at these corners through
`signoff/crossings/crossings.toml`, outside CI, and holds the same block rows.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 15 35

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Passives
   * - ss_cold_typ
     - ss
     - 1.08 V
     - -40 C
     - typical
   * - ff_hot_low
     - ff
     - 1.08 V
     - 105 C
     - typical
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_cold_wcs
     - ff
     - 1.32 V
     - -40 C
     - wcs

2. Results
==========

The figures below come from one `make crossings` run on commit e134a15, made
while a CI run shared the machine. The pump and ring rows come from second
runs of the pump and vco benches alone on commit 87e92fc. The first run's
pump bench still took Ip as Iconv/8 after the pump had moved to Iconv/5 and
read 54 to 164 % on pump_charge, and its vco bench did not finish within its
10 minutes at ss_cold_typ while CI shared the machine, so signoff gave no ring
figure at any crossing; the vco bench now has 20 minutes. The detector is simulated as its schematic in this
configuration. Each cell gives the worst figure over the four crossings and
the corner where it falls.

.. list-table::
   :header-rows: 1
   :widths: 28 18 22 32

   * - Row
     - Limit
     - Worst (corner)
     - Result
   * - detector
     - 0 decisions
     - 0
     - met at all four
   * - mcml_bias_stability
     - 60 degrees or more
     - 87.4 (ff_cold_wcs)
     - met at all four
   * - ring_bias_stability
     - 60 degrees or more
     - 66.7 (ss_cold_bcs)
     - met at all four
   * - pump_buffer_stability
     - 60 degrees or more
     - 72.0 (ss_cold_bcs)
     - met at all four
   * - startup
     - 1 us or less
     - 0.33 (ss_cold_typ)
     - met at all four
   * - pump_charge_match
     - 10 % or less
     - 14.9 (ff_hot_low)
     - missed at ff_hot_low; 6.4, 5.7 and 8.5 % at the others
   * - pump_charge
     - 10 % or less
     - 12.3 (ff_hot_low), 11.1 (ss_cold_bcs)
     - missed at ff_hot_low and ss_cold_bcs; 8.9 and 6.0 % at the others
   * - pump_leakage
     - 2 % or less
     - 0.0024 (ff_hot_low)
     - met at all four
   * - pump_buffer_offset
     - 10 mV or less
     - 2.2 (ff_hot_low)
     - met at all four
   * - data_q_delay
     - 1.0 ns or less
     - 0.237 (ss_cold_bcs)
     - met at all four
   * - data_q_launch
     - 0 ns or more
     - 0.079 (ff_cold_wcs)
     - met at all four
   * - data_q_pattern
     - 0 bits
     - 0
     - met at all four
   * - output_duty
     - 45 to 55 %
     - 54.4 (ss_cold_bcs), 47.0 (ff_cold_wcs)
     - met at all four
   * - output_supply
     - 10 ps or less
     - 14.9 (ss_cold_typ)
     - missed at ss_cold_typ and ss_cold_bcs (14.5 ps), as at the locked
       slow corners
   * - vco_fmin
     - 0.85 GHz or less
     - 0.740 (ff_hot_low)
     - met at all four
   * - vco_fmax
     - 1.15 GHz or more
     - 1.399 (ff_hot_low)
     - met at all four
   * - ring_tail
     - 0.15 V or more
     - 0.253 (ss_cold_typ)
     - met at all four
   * - ring_supply_phase
     - 30 ps or less
     - 47.0 (ss_cold_bcs)
     - missed at all four (40.3 to 47.0 ps), as at three locked corners
   * - ring_supply_peak
     - 0.4 % or less
     - 0.97 (ff_cold_wcs)
     - missed at all four (0.76 to 0.97 %), as at the locked corners

The misses and the runs still to be made are listed in `signoff/pending`
(crossing_ring_supply, crossing_output_supply, crossing_pump). No block
stopped working at a crossing.
