================================================
Noise figure at the slow-HBT crossing: attempts
================================================

1. Case and outcome
===================

``make crossings`` runs every bench at six crossings of supply, temperature
and kit corners on the extracted core. At hbt_wcs_hot_low (typical MOS and
passives, slow HBTs, 1.08 V, 85 C) the noise figure at 140 GHz is 10.22 dB,
against the 10 dB that the noise row asks at the three locked corners. Every
other bounded figure holds there (doc/crossings.csv). The case is listed in
signoff/pending with that figure.

The analysis below named a less forward vbc at low supply as the way out.
The regulated collector feed (design notes, section 1.10) holds vbc at
+0.081 V there, where it was +0.24 V to +0.27 V, and ``make crossings`` on
the design with the feed and the redrawn straps gives a noise figure of
9.76 dB and S21 of 5.31 dB at hbt_wcs_hot_low (extracted core,
doc/crossings.csv). The case is met and has left signoff/pending; the
attempts below stand as the record of what the input network could not do.

2. Analysis
===========

The same crossing gives S21 at 140 GHz of only 2.87 dB. Slow HBTs at 85 C
lose about 2.6 dB of gain a stage against tt (design review, A5), and at
1.08 V the base-collector junctions sit at +0.24 V to +0.27 V, deeper in
soft saturation than anywhere in the locked corners. Stage 1 with its
networks then gives too little gain to hide stages 2 and 3, and their noise
lifts the figure. At 1.32 V with the same HBTs the figure is 9.82 dB. The
input network sets the first stage's own noise, and the runs below show that
it moves the crossing's figure by hundredths of a dB only. Closing the case
needs more stage gain, which the gain attempts (doc/attempts/gain.rst) show
out of reach in this architecture, or a less forward vbc at low supply,
which the base-collector window with mismatch at fast_hot does not leave
room for (design notes 1.8).

3. Attempts
===========

Each attempt below changed lna_match_in on a scratch copy and ran ``signoff
sim design/crossings.toml noise --corner hbt_wcs_hot_low`` and ``signoff sim
signoff/lna.toml noise sp_on --corner tt`` on the extracted core.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - NF at the crossing
     - NF at tt
     - S21 at 140 GHz, tt
     - S11, tt
   * - 1
     - None (lbase 63.1 pH, lemit 4.39 pH)
     - 10.22 dB
     - 7.02 dB
     - 11.10 dB
     - -12.8 dB
   * - 2
     - Base inductor 68 pH, toward the noise match
     - 10.18 dB
     - 6.95 dB
     - 11.09 dB
     - -14.1 dB
   * - 2b
     - Base inductor 58 pH
     - 10.27 dB
     - 7.11 dB
     - 11.09 dB
     - -11.5 dB
   * - 3
     - L_E outside the core 8 pH and 12 pH
     - 10.26 dB and 10.32 dB
     - 7.07 dB and 7.14 dB
     - 10.91 dB and 10.63 dB
     - -13.4 dB and -13.7 dB

The best, attempt 2, still misses by 0.18 dB. It was not kept, because the
fitted cells were fitted with every row at the three corners at once
(design/tune_match.py) and a change of 0.04 dB at one crossing does not
repay a new fit.
