# Operating point at ff_cold and code 0

## What failed

At ff_cold the DC testbenches stopped in their first operating point with "timestep too
small, trouble with node iref", after gmin and source stepping had failed. At tt they
converged. Code 63 converged at every corner.

## Cause

Two nodes had no defined pull during the search. The ideal 10 uA reference sink could
drive the IREF pin to any voltage while the input mirror had not yet settled, and at
code 0 every SUM switch is off, so SUM floats and the booster rails.

## Fix

- The bench reference sink tapers its current off below 0.2 V, as a transistor sink
  does (`ref_sink` in `bench/fixture.spice`); it draws the full 10 uA at the pin's
  working level of about AVDD - 1.3 V.
- The DC and small-signal decks set `.option rshunt=1e12`, a 1 Tohm shunt on every
  node. It moves the output current by about 1 pA, less than 1e-7 LSB.
