Mismatch of the rate
====================

The untrimmed rate spread is set by the threshold and current-factor mismatch of the devices that carry the rate's current. The mismatch testbench (``signoff sim signoff/liarra.toml mismatch``) raises each device's current factor by 1% at the operating point of the ladder, the core and the ring's input mirror, and reads the change of the rate. That sensitivity, times the device's gm/I_D and the kit's σ(V_T) = A_VT/√(WL), with the kit's current-factor term added in quadrature, gives the device's share of the rate's sigma. The ring's starving devices are copies of those in liarra_cco with their drains held at half the supply, and the rate is taken as the inverse of the sum of their inverse currents.

Shares at ss, 1.08 V, 27 °C, fine code 6, with the extracted core (mismatch testbench, 2026-12-22):

===========================================  =============
Group                                        Share of σ/μ
===========================================  =============
Ladder current (IREF diodes, sinks, head)    1.30%
Tail (MTS, MPT, MPO, MT1, MT2)               1.61%
Sensor pair (MS1, MS2)                       2.18%
Divider loop (M1 to M4, M2C, M3C)            2.68%
Output mirror (MP1, MP2)                     1.31%
Ring input mirror and starving devices       1.89%
Total, in quadrature                         4.63%
===========================================  =============

The largest single shares are the sensor devices (1.5% each, 20 µm² of lv pMOS), the ring's input diode (1.4%) and MP1 (1.2%). A relative error of the ladder current reaches the rate about four times (sensitivity -0.65 for each sink unit, +0.34 for each IREF diode), so the ladder units are 200 µm² each in moderate inversion (gm/I_D of 12.8 /V).

The Monte Carlo of the rate testbench at the same corner gave σ/μ = 4.95% over all 30 samples, each of which oscillated (10.76 to 13.15 kHz, mean 11.66 kHz, schematic ladder and ring, extracted core, ``signoff sim`` with the sign-off's 30 fixed seeds and trtol = 0.2). The table's 4.63% agrees with it within the sampling error of 30 samples, about 0.6 points. The Monte Carlo of the sign-off run is the figure of the rows rate_sigma and rate_sigma_stretch.
