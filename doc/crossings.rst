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

The figures below come from one `make crossings` run of commit e4a81d5,
with other benches sharing the machine (618 s for the spec group). The start
bench's 1 ns step limit of the next commit was written while that run went
on, so its start figures may come from either deck. The detector is simulated as its
schematic in this configuration, clocked by the ring's own waveform at the
crossing through the clock path. Each cell gives the worst figure over the
four crossings and the corner where it falls.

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
     - 69.1 (ff_cold_wcs)
     - met at all four
   * - pump_buffer_stability
     - 60 degrees or more
     - 71.9 (ss_cold_bcs)
     - met at all four
   * - startup
     - 1 us or less
     - 0.24 (ss_cold_typ)
     - met at all four
   * - pump_charge_match
     - 10 % or less
     - 17.6 (ff_hot_low)
     - missed at ff_hot_low; 7.2, 6.2 and 8.5 % at the others
   * - pump_charge
     - 10 % or less
     - 11.8 (ff_hot_low)
     - missed at ff_hot_low; 5.2, 4.2 and 5.1 % at the others
   * - pump_leakage
     - 2 % or less
     - 0.0027 (ff_hot_low)
     - met at all four
   * - pump_buffer_offset
     - 10 mV or less
     - 2.2 (ff_hot_low)
     - met at all four
   * - data_q_delay
     - 1.0 ns or less
     - 0.237 (ss_cold_typ)
     - met at all four
   * - data_q_launch
     - 0 ns or more
     - 0.079 (ff_cold_wcs)
     - met at all four
   * - data_q_pattern
     - 0 bits
     - 0
     - met at all four
   * - qrate_divide
     - 0 periods
     - 0
     - met at all four
   * - output_duty
     - 45 to 55 %
     - 54.2 (ss_cold_bcs), 46.9 (ff_cold_wcs)
     - met at all four
   * - output_supply
     - 10 ps or less
     - 13.8 (ss_cold_typ)
     - missed at ss_cold_typ and ss_cold_bcs (13.5 ps), as at the locked slow corners
   * - vco_fmin
     - 0.85 GHz or less
     - 0.746 (ff_hot_low)
     - met at all four; 0.132, 0.148 and 0.269 GHz at ss_cold_typ, ss_cold_bcs and ff_cold_wcs
   * - vco_fmax
     - 1.15 GHz or more
     - 1.402 (ff_cold_wcs)
     - met at all four; 1.461, 1.596 and 1.559 GHz at the others
   * - ring_running
     - 0 points
     - 0
     - met at all four: the ring runs at all seven forced points
   * - vco_divide
     - 0 periods
     - 0
     - met at all four
   * - ring_tail
     - 0.15 V or more
     - 0.214 (ss_cold_bcs)
     - met at all four
   * - ring_supply_phase
     - 30 ps or less
     - 78.1 (ff_cold_wcs)
     - missed at ff_cold_wcs and ff_hot_low (35.4 ps); 20.8 and 16.3 ps at ss_cold_typ and ss_cold_bcs
   * - ring_supply_peak
     - 0.4 % or less
     - 1.97 (ff_cold_wcs)
     - missed at all four (1.02 to 1.97 %), as at the locked corners

At ff_cold_wcs the ring, started from rest, runs at every forced point from
0.269 GHz at 0.3 V to 1.402 GHz at vdd - 0.3 V, so it covers 0.85 to
1.15 GHz there, and its lock point lies at 0.508 V (vco bench). The misses are
listed in `signoff/pending` (crossing_ring_supply, crossing_output_supply,
crossing_pump). No block stopped working at a crossing.

After Cx was added to the converter (commit a4f4b46), the vco bench alone
was run again at the four crossings (`signoff sim
signoff/crossings/crossings.toml vco` of that commit); the other benches
were not run again. The ring runs at all seven forced points at every
crossing and clk_q holds four ring periods at each; fmin and fmax are
unchanged to the third digit. After the 40 mV supply step the ring gains
75.8 ps at ff_cold_wcs and 34.2 ps at ff_hot_low in 10 ns (18.2 and
11.2 ps at ss_cold_typ and ss_cold_bcs), and its fastest 2 ns stretch is
0.73 to 1.88 %; the tails keep 0.214 V or more.
