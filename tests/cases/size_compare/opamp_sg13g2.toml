# Base point of the op-amp on SG13G2, from the budget of the Onepair architecture (section The op-amp)
# with the long NMOS channels of the gain table in the kit notes. The sizing search replaces it with a front row.
kit = "ihp-sg13g2"
pair_device = "nmos"

[sizes]
w1 = 40.0      # pair W per device: kit notes' gain table (W 40 um, 4 uA a device)
l1 = 4.0       # pair L: 4 um, the longest that the pair's transit phase allows (R17)
w3 = 8.0       # load W
l3 = 2.0       # load L: 16 um2 of gate, L of at least 2 um
w5 = 10.0      # M8 unit W: the stand-in M8 of the signed-off reference's benches
l5 = 4.0       # M8 unit L
w6 = 16.0      # M6 W: M6's current density near M4's, so the systematic offset stays under 1.5 mV
l6 = 0.5       # M6 L
w7 = 120.0     # M7 W: R17's sink, W 120 L 4 under a cascode of W 120 L 1
l7 = 4.0       # M7 L
cc_pf = 1.6    # Cc: budget
ibias_ua = 4.0 # reference current: budget

[estimates]
# From scripts/opamp-estimates on this file at the typical corner, which at commit b49a7f1 printed these values
# (on SG13G2 within 0.05 %, since the cascode diode follows from i7_ua). Rz and the cascode diode follow from them.
gm6_us = 449.4   # M6's gm, summed over its fingers
c1_ff = 70.67     # M6's gate and the drains of M2 and M4
c2_ff = 2804     # 2 pF load, the drains of M6 and the sink, and M1's gate
i7_ua = 47.26    # second-stage current
