# Low clamp on gb

We tried to keep gb from railing at code 0 so that the full-scale step would start closer to its final gate voltage. An NMOS follower from AVDD to gb was added, with its gate on the tail of the input pair. The tail sits about 1.3 V above VSUM, so the clamp held gb near VSUM plus 0.1 to 0.3 V while the OTA pulled down.

It failed with VSUM at 0.45 V. The loop gain at code 1 of the low range fell from 73 dB to 58 dB at tt and to 31.5 dB at ff_cold. A narrower and longer follower (1 um by 6 um) still gave only 52 dB at ff_cold.

The cause is the gap between the clamp level and the normal gate voltage at code 1, which was 0.25 to 0.45 V. The follower must pass the full 10 uA of the OTA when it clamps and well under 1 nA in normal operation, which is close to five decades of weak-inversion current and needs about 0.45 V at 85 C. Below that gap the follower conducts during normal operation and loads the high-impedance output of the OTA. A clamp with enough gap would sit so low that it saves little of the slew.

The clamp was removed. The step settles to 0.5 LSB in 260 to 320 ns at every corner with gb starting from the rail, within the 1 us goal.
