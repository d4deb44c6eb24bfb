# A loop lost after a hand-over kept its lock flag

The design review found that `locked` stayed high for up to 2048 cycles when the loop was lost right after a coarse hand-over, and for good in the preset path. A hand-over returns `pi_filter` to the acquisition gear, and `lock_detect` armed its unlock rule only in tracking. The sequencer's time-out was no help either, because it counted acquisition cycles and restarted whenever the loop tracked. A loop that tracked without ever locking and without saturating therefore stayed in LOOP for good.

## Fix

- `lock_detect` arms the unlock rule from a hand-over until the loop tracks again, and its saturation window keeps counting through that acquisition. A normal hand-over lands within 40 ps, below the saturated code, so it never unlocks.
- The sequencer's time-out now counts cycles in LOOP without the lock flag (`LOCK_TIMEOUT`, 4096 cycles). It was first kept at 2048, and the cocotb case `range_bottom_inside` then failed at typ (model, `model` bench parameters at typ). With the target at fine 6 of band 0 the loop saturates for about 1800 cycles and locks about 2050 cycles after LOOP begins, so the time-out searched again just before lock. Every cocotb case must lock within 20 µs of power-up, that is within about 3000 cycles of LOOP, so 4096 never cuts short a lock that the cases accept. The widest pull-in of the acquisition gear in the Icarus bench (83 fine LSB, 20 MHz) locks in 450 cycles.
- Every counter's width follows its parameter.

## Checks

| Case | Bench | Result |
|---|---|---|
| Preset path, open loop: lock, hand-over at the top end, then saturated errors | Icarus | unlock after 16 saturated cycles, in the acquisition gear |
| Sequencer, closed loop: drift through a hand-over, then a 40 MHz jump | Icarus | unlock after 19 cycles, steps `51345` to lock again |
| Tracking with errors of ±2, never locked and never saturated | Icarus | bands searched again 4088 to 4098 cycles after LOOP began |
| 40 MHz jump as LOOP begins (acquisition that never settles) | Icarus | bands searched again 4088 to 4098 cycles after LOOP began |
| `handover_loss`: the same jump at each corner's measured parameters | cocotb | see below |

With the old arming the first two cases fail (unlock after more than 100 and 400 cycles), and with the old time-out the third one stays in LOOP. The Icarus run gives `failures = 0`.

In `handover_loss` the cocotb bench locks from a cold start, drifts the free-running frequency by 0.01 fine LSB a cycle until one hand-over, and applies a 40 MHz jump on the next cycle. It passes when the lock flag falls within 40 cycles in the acquisition gear and the loop searches and locks again.

| Corner | Parameters | Lock lost after | Gear at the loss | Relock after |
|---|---|---|---|---|
| typ | `model` bench at typ | 19 cycles | acquisition | 665 cycles |
| fast | `model` bench at fast | 19 cycles | acquisition | 813 cycles |

At slow the `model` bench stopped in its bias deck before it wrote the corner's parameters, so the case has not run there yet.
