# Power guard threshold too close to DVDD

The first guard pull-down (hv nmos 1 um / 2 um against a 1.2 uA pull-up) released hold only at DVDD 0.90 to 0.98 V, leaving 0.1 V of margin below the 1.08 V minimum at ss_cold. The pull-down is now 2 um / 1 um, and hold falls at DVDD 0.75 to 0.84 V over the five corners and returns at 0.64 to 0.75 V.
