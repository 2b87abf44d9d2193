# trigger_window_supply, attempt 3: short feedback devices, stronger

Attempt 2 found that short feedback devices lower the spread, and attempt 1 that stronger feedback
does. This attempt combines them: MN3 and MP3 at an eighth or a quarter of their length (MP3 no
shorter than 0.13 um), at 1, 1.5 or 2.5 times the W that keeps their W/L, with the input devices
MN1 and MP1 at once or twice their length for the same W/L.

Run on 2026-12-25 (22:51 to 22:52 UTC) with the same decks and points as attempts 1 and 2 (the window deck
at tt, ss_cold, ff_hot and the four crossings, ngspice 45). All on the trigger's schematic. Windows in V.

| Feedback length | Feedback W/L | Input length | tt | smallest | largest | spread | VL | vdda - VH |
|---|---|---|---|---|---|---|---|---|
| 1/8 | 1 | 1 | 0.301 | 0.244 | 0.345 | 1.414 | 0.372 | 0.435 |
| 1/8 | 1 | 2 | 0.297 | 0.239 | 0.340 | 1.422 | 0.368 | 0.440 |
| 1/8 | 1.5 | 1 | 0.367 | 0.298 | 0.424 | 1.423 | 0.348 | 0.407 |
| 1/8 | 1.5 | 2 | 0.364 | 0.295 | 0.420 | 1.423 | 0.343 | 0.412 |
| 1/8 | 2.5 | 1 | 0.445 | 0.361 | 0.519 | 1.437 | 0.318 | 0.372 |
| 1/8 | 2.5 | 2 | 0.444 | 0.361 | 0.517 | 1.434 | 0.314 | 0.376 |
| 1/4 | 1 | 1 | 0.338 | 0.275 | 0.395 | 1.436 | 0.351 | 0.410 |
| 1/4 | 1 | 2 | 0.334 | 0.274 | 0.388 | 1.416 | 0.346 | 0.419 |
| 1/4 | 1.5 | 1 | 0.402 | 0.334 | 0.465 | 1.390 | 0.329 | 0.384 |
| 1/4 | 1.5 | 2 | 0.399 | 0.333 | 0.460 | 1.379 | 0.324 | 0.389 |
| 1/4 | 2.5 | 1 | 0.477 | 0.401 | 0.550 | 1.372 | 0.305 | 0.347 |
| 1/4 | 2.5 | 2 | 0.477 | 0.400 | 0.548 | 1.370 | 0.299 | 0.350 |

The feedback W/L column is relative to the circuit in use. The best spread, 1.370, is still above
1.364, with the window at 0.40 to 0.55 V, so no window centre fits inside the bar. Together with
attempts 1 and 2 this puts the bar out of reach of the six-transistor trigger sized alone. The
thresholds sit near fixed fractions of vdda, so a window that holds over the supply needs
thresholds taken from the bias instead (a comparator pair, or the trigger on a regulated rail),
which changes the architecture.
