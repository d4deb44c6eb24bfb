# Behavioural divider counted from the DC solution

## What was seen

In the first settling run of the `loop` bench on the behavioural DCO and divider at typ, the divider's first edge came 0.42 ns after its release instead of the 2.81 ns that the transistor divider takes. The reference had been placed against the predicted edges, so the run started with the divider 2.49 ns early, the TDC read −5 on every edge and the fine code ran down to 0.

## Cause

The count of DCO cycles was an integrator that held its value while RST was high. In the DC solution the logic's outputs are still unknown, and DIVRST sits low until the first reference edge at 2.6 ns. The integrator counted about 12 cycles in that time and kept them through the reset. A transistor divider is cleared by its reset, so its count starts from zero at the release.

## Fix

- The count is now a 1 pF node charged at the DCO frequency (one volt a cycle), which 10 mS pulls to zero while RST is high.
- Its charging current is held off in the DC solution (`u(time - 1e-15)`), where the node would otherwise have no finite voltage.
- DIV is held low while RST is high.

A stand-alone deck of the divider alone, released at 5.01 ns after a low RST from the start, then gives its first edge 2.8135 ns after the release for a fitted latency of 13.5 cycles at 4.8 GHz, against 2.8125 ns expected.

We also stopped predicting the behavioural divider's edges from the transistor pre-run. Its release falls 134 ps earlier than the transistor deck's, because the clock rail carries no divider load there. The bench now runs a short open-loop behavioural pre-run (two reference cycles after release) and places the reference on its edges.

## Count leaked through rshunt

In the first `signoff sim signoff/tidra.toml loop --corner typ`, the behavioural settle never set the lock flag. The TDC read +1 and then +2 for 170 cycles while the fine code climbed from 48 to 81. The tank nodes followed the codes (4.7805 GHz rising to 4.7889 GHz), but the divider period only fell from 6693 ps to 6690 ps, where 6682 ps was due.

The loop decks set `.option rshunt=1e9`, which also loads the count node. With one volt a cycle on 1 pF, the 6200 V reached after 1.3 µs drove 6.2 µA into that resistor, 0.13 % of the charging current, so the count ran slow by a share that grew with time.

The count capacitor is now 1 µF with the charging current and the reset conductance scaled to match. The leak is then below 1e-9 of the current. The stand-alone divider deck with rshunt set gives its 201st edge 18 ps late after 1.33 µs (1.4e-5), which is the interpolation of its edges at 100 ps steps.
