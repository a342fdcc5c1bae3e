Crossing corners
================

The shortest bench of each block was run once, outside CI, at the corners
that the specification's ranges allow beyond the four signed-off ones:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - ff_low_hot
     - ff
     - 1.62 V
     - 105 C
     - typical
   * - ff_high_cold
     - ff
     - 1.98 V
     - -40 C
     - typical
   * - tt_rc_low
     - tt
     - 1.8 V
     - 27 C
     - low R and C
   * - tt_rc_high
     - tt
     - 1.8 V
     - 27 C
     - high R and C

The corners are defined in ``benches/crossings.toml``, and ``make crossings``
(``scripts/crossings.sh``) runs s11 for the balun, conversion for the bias
tree and the Gilbert core, compression for the followers and lo_drive for the
LO buffer, each through ``signoff sim benches/crossings.toml BENCH --corner
CORNER``. The figures below are from one run of ``make crossings`` on the
extracted ``rfcore`` with the other blocks on their schematics, at the same
commit as the README's results. Limits are those of the specification's rows
and of the project's own rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_low_hot
     - ff_high_cold
     - tt_rc_low
     - tt_rc_high
   * - s11_db
     - at most -8
     - -23.5
     - -10.1
     - -22.6
     - -22.6
   * - cg_gate_ratio
     - at most 0.05
     - 0.0370
     - **0.0502**
     - 0.0404
     - 0.0347
   * - gain_db
     - at least 10
     - 16.38
     - 22.16
     - 15.96
     - 20.82
   * - cg_ma
     - (1.5 mA at tt)
     - 1.616
     - 1.990
     - 1.516
     - 1.489
   * - delta_db (compression)
     - -1 to 1
     - -0.13
     - -0.24
     - -0.12
     - -0.17
   * - rf_margin_mv
     - at least 50
     - 156.8
     - 299.5
     - 135.0
     - 195.9
   * - lo_drop_db
     - -0.5 to 0.5
     - -0.28
     - -0.04
     - -0.21
     - -0.08

One figure is missed: the CG gate-to-input ratio at ff_high_cold is 0.0502,
over the 0.05 that the design review asks, while S11 there is -10.1 dB and
meets its row. The fast, cold CG device carries 2.0 mA and has the largest
Cgs against the 3.6 pF decoupling MIM. A larger MIM does not fit the balun's
left column as drawn, so the case is listed in ``signoff/pending`` as
``crossing_cg_gate_ratio`` until the balun is redrawn.

An earlier run of the same target on the schematic netlists, before the core
was drawn and the CG mirror was retuned, gave an S11 of -10.5 dB and a ratio
of 0.049 at ff_high_cold, gains 0.24 to 0.58 dB higher than in the table,
and margins and LO drops close to it.
