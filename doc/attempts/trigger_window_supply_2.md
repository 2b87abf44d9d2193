# trigger_window_supply, attempt 2: channel length

Attempt 1 kept every length. Here each pair of devices was drawn at a quarter, half or twice its
length with W/L kept, so that the strength stays and only the short- or long-channel behaviour
changes: the feedback devices MN3 and MP3, the input devices MN1 and MP1, or the switching devices
MN2 and MP2.

Run on 2026-12-25 (22:51 UTC) with the same decks and points as attempt 1 (the window deck at tt,
ss_cold, ff_hot and the four crossings, the trigger's W and L replaced, ngspice 45). All on the trigger's schematic. Windows in V.

| Devices scaled | Length scale | tt | smallest | largest | spread | VL | vdda - VH |
|---|---|---|---|---|---|---|---|
| none (circuit in use) | 1 | 0.383 | 0.304 | 0.455 | 1.496 | 0.335 | 0.376 |
| MN3, MP3 | 0.25 | 0.338 | 0.275 | 0.395 | 1.436 | 0.351 | 0.410 |
| MN3, MP3 | 0.5 | 0.366 | 0.293 | 0.433 | 1.478 | 0.339 | 0.391 |
| MN3, MP3 | 2 | 0.397 | 0.315 | 0.472 | 1.500 | 0.335 | 0.361 |
| MN1, MP1 | 0.25 | 0.398 | 0.311 | 0.478 | 1.539 | 0.342 | 0.359 |
| MN1, MP1 | 0.5 | 0.388 | 0.306 | 0.464 | 1.514 | 0.340 | 0.368 |
| MN1, MP1 | 2 | 0.379 | 0.303 | 0.449 | 1.484 | 0.331 | 0.383 |
| MN2, MP2 | 0.5 | 0.401 | 0.320 | 0.475 | 1.484 | 0.332 | 0.362 |
| MN2, MP2 | 2 | 0.366 | 0.290 | 0.436 | 1.505 | 0.338 | 0.389 |

Short feedback devices and long input devices lower the spread, the feedback devices most, but the
best, 1.436, is still above 1.364 and needs MN3 and MP3 at a sixteenth of the area that the
mismatch repair gave them, which would undo that repair.
