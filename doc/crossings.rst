Crossings
=========

The corners of the sign-off hold process, supply, temperature and passives together. The specification's ranges also allow them to cross, so each block's shortest testbench and the Arrhenius testbench were run once at the crossings below, outside CI, with ``signoff sim`` on ``benches/crossings.toml``. That file includes the sign-off configuration and adds the crossing corners, so the locked corners are unchanged. The runs were made on the schematic at commit ec0ffaf (the mirrors resized for mismatch, before the chain's stop was cured), except where the table names the extracted core.

=====================  =======  =======  ===========  ==========
Corner                 Process  Supply   Temperature  Passives
=====================  =======  =======  ===========  ==========
ss (slow and cold)     ss       1.08 V   -40 °C       wcs
ff_low (fast and hot)  ff       1.08 V   85 °C        bcs
ff_passives_wcs        ff       1.32 V   85 °C        wcs
ss_passives_bcs        ss       1.08 V   -40 °C       bcs
=====================  =======  =======  ===========  ==========

Blocks
------

Every block works at every crossing. The divider keeps each weak-inversion device at V_DS ≥ 4 U_T at every coarse setting, and V_X has its least margin at COARSE = 0. The CCO starts within 1.4 nominal periods and its ring leakage stays under 1% of the ring current.

=====================  ===================  ===============  ==============  ==================  ============  ==============
Corner                 V_X margin, COARSE   Law error at     M4 margin       Ladder bottom       CCO edge      CCO leakage
                       3 / 0 (U_T)          COARSE = 0 (%)   (U_T)           node (V)            (ns)          (% of ring)
=====================  ===================  ===============  ==============  ==================  ============  ==============
ss                     4.15 / 1.75          -1.9             21.0            0.61                17.0          0.0002
ff_low                 2.67 / 1.59          -5.4             4.12            0.97                16.2          0.42
ff_passives_wcs        2.70 / 1.62          -5.3             4.15            1.14                20.8          0.43
ss_passives_bcs        4.16 / 1.75          -1.9             21.0            0.70                16.6          0.0002
=====================  ===================  ===============  ==============  ==================  ============  ==============

The law error at COARSE = 0 is mostly M3's share of the tail current, which grows with the rate. It is a near-constant factor on the rate and moves the COARSE = 0 energy by less than the table below shows.

Trim and energy
---------------

The part is trimmed once, at 1.2 V and COARSE = 3, to the fine code whose fitted energy lies nearest 0.175 eV. The lower coarse settings keep that code and are compared with 6/7, 5/7 and 4/7 of 0.175 eV.

=====================  ====  ==============  ==============  ==============  ==============
Corner                 Code  COARSE = 3      COARSE = 2      COARSE = 1      COARSE = 0
=====================  ====  ==============  ==============  ==============  ==============
tt                     6     0.1726 (-1.4%)  0.1480 (-1.3%)  0.1235 (-1.2%)  0.0990 (-1.0%)
ss                     0     0.1748 (-0.1%)  0.1528 (+1.9%)  0.1307 (+4.6%)  0.1080 (+8.0%)
ff                     13    0.1743 (-0.4%)  0.1496 (-0.3%)  0.1248 (-0.2%)  0.0997 (-0.4%)
ff_low                 13    0.1700 (-2.9%)
ss_passives_bcs        13    0.1749 (-0.1%)
ff_passives_wcs        0     0.1746 (-0.2%)
=====================  ====  ==============  ==============  ==============  ==============

Energies are in eV, with the error against the target in parentheses. The ff runs at COARSE = 1 and 0 and the ff_passives_wcs run simulated the extracted core; the others simulated the schematic.

The trim brackets 0.175 eV at every corner and crossing, and the rhigh sheet sets where it lands. Both corners with rhigh at its wcs sheet (1700 Ω/sq against 1360) trim to code 0, the bottom of the fine range, because they need 0.80 of the nominal ΔV (code 0.3). There code 0 gives 0.1748 eV and code 1 about 0.182 eV. A part with high-resistance rhigh and a slope factor at the low end of its spread will therefore trim a few percent high, inside the row's ±12%. Both corners with rhigh at its bcs sheet trim to code 13 of 15.

At the slow corner the lower coarse settings read high, up to +8.0% at COARSE = 0, while tt and ff stay within 1.4%. The cause was not analysed further. No row binds the lower coarse settings, and the figures are kept here for the next review of the coarse ladder.
