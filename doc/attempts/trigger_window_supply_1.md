# trigger_window_supply, attempt 1: feedback strength

The six-transistor Schmitt trigger's window leaves 0.33 to 0.45 V at the ends of the supply range
(0.304 V at ff, 85 C and 1.08 V; 0.455 V at ss, -20 C and 1.32 V). The bar allows a spread
(largest window over smallest) of 0.45 / 0.33 = 1.364 over all points. The feedback devices MN3 and
MP3 set how far each threshold moves from the middle, so their strength was swept first.

Run on 2026-12-25 (22:49 to 22:51 UTC): the window deck (benches/window.sp, the trigger with its split-path
load, DC sweeps up and down) as signoff wrote it for the CI corners tt, ss_cold and ff_hot and the
four crossings of crossings/tapir.toml, with the W of MN3 (L 2.73 um) and MP3 (L 1.03 um) of
tapir_schmitt replaced, in ngspice 45 with the kit's models. All on the trigger's schematic.
Windows in V. The last two columns are the smallest VL and the smallest vdda - VH over the seven
points.

| MN3 W (um) | MP3 W (um) | tt | smallest | largest | spread | VL | vdda - VH |
|---|---|---|---|---|---|---|---|
| 1.0 | 1.0 | 0.197 | 0.140 | 0.251 | 1.797 | 0.396 | 0.451 |
| 1.0 | 1.5 | 0.224 | 0.162 | 0.282 | 1.741 | 0.373 | 0.451 |
| 1.0 | 2.0 | 0.245 | 0.181 | 0.306 | 1.691 | 0.357 | 0.451 |
| 1.0 | 2.96 | 0.275 | 0.208 | 0.338 | 1.624 | 0.335 | 0.451 |
| 1.0 | 4.5 | 0.307 | 0.239 | 0.373 | 1.563 | 0.314 | 0.451 |
| 1.0 | 6.0 | 0.329 | 0.260 | 0.395 | 1.521 | 0.300 | 0.451 |
| 1.5 | 1.0 | 0.235 | 0.172 | 0.295 | 1.710 | 0.396 | 0.422 |
| 1.5 | 1.5 | 0.262 | 0.194 | 0.325 | 1.674 | 0.373 | 0.422 |
| 1.5 | 2.0 | 0.283 | 0.213 | 0.349 | 1.637 | 0.357 | 0.422 |
| 1.5 | 2.96 | 0.313 | 0.241 | 0.382 | 1.585 | 0.335 | 0.422 |
| 1.5 | 4.5 | 0.346 | 0.271 | 0.417 | 1.536 | 0.314 | 0.422 |
| 1.5 | 6.0 | 0.367 | 0.292 | 0.439 | 1.501 | 0.300 | 0.422 |
| 2.0 | 1.0 | 0.263 | 0.197 | 0.325 | 1.646 | 0.396 | 0.403 |
| 2.0 | 1.5 | 0.290 | 0.219 | 0.355 | 1.620 | 0.373 | 0.403 |
| 2.0 | 2.0 | 0.311 | 0.238 | 0.379 | 1.591 | 0.357 | 0.403 |
| 2.0 | 2.96 | 0.341 | 0.266 | 0.412 | 1.549 | 0.335 | 0.403 |
| 2.0 | 4.5 | 0.374 | 0.296 | 0.447 | 1.508 | 0.314 | 0.403 |
| 2.0 | 6.0 | 0.395 | 0.317 | 0.469 | 1.480 | 0.300 | 0.403 |
| 3.1 | 1.0 | 0.305 | 0.236 | 0.368 | 1.562 | 0.396 | 0.376 |
| 3.1 | 1.5 | 0.332 | 0.258 | 0.399 | 1.544 | 0.373 | 0.376 |
| 3.1 | 2.0 | 0.353 | 0.277 | 0.423 | 1.527 | 0.357 | 0.376 |
| 3.1 | 2.96 | 0.383 | 0.304 | 0.455 | 1.496 | 0.335 | 0.376 |
| 3.1 | 4.5 | 0.415 | 0.335 | 0.490 | 1.464 | 0.314 | 0.376 |
| 3.1 | 6.0 | 0.437 | 0.356 | 0.512 | 1.440 | 0.300 | 0.376 |
| 4.5 | 1.0 | 0.338 | 0.269 | 0.401 | 1.493 | 0.396 | 0.354 |
| 4.5 | 1.5 | 0.365 | 0.291 | 0.432 | 1.485 | 0.373 | 0.354 |
| 4.5 | 2.0 | 0.386 | 0.310 | 0.456 | 1.471 | 0.357 | 0.354 |
| 4.5 | 2.96 | 0.416 | 0.337 | 0.488 | 1.447 | 0.335 | 0.354 |
| 4.5 | 4.5 | 0.449 | 0.367 | 0.523 | 1.425 | 0.314 | 0.354 |
| 4.5 | 6.0 | 0.470 | 0.388 | 0.545 | 1.404 | 0.300 | 0.354 |
| 6.0 | 1.0 | 0.363 | 0.293 | 0.424 | 1.446 | 0.396 | 0.335 |
| 6.0 | 1.5 | 0.389 | 0.316 | 0.455 | 1.440 | 0.373 | 0.335 |
| 6.0 | 2.0 | 0.411 | 0.334 | 0.479 | 1.432 | 0.357 | 0.335 |
| 6.0 | 2.96 | 0.441 | 0.362 | 0.511 | 1.413 | 0.335 | 0.335 |
| 6.0 | 4.5 | 0.473 | 0.392 | 0.546 | 1.394 | 0.314 | 0.335 |
| 6.0 | 6.0 | 0.495 | 0.413 | 0.568 | 1.377 | 0.300 | 0.335 |

The circuit in use is the row MN3 3.1, MP3 2.96. The spread falls as the feedback grows stronger,
because the window grows faster than the difference between its largest and smallest (0.151 V in
the circuit in use, 0.155 V at 6 and 6 um), but it never reaches 1.364, and where it comes closest
the window lies far above the bar. Weaker feedback makes the spread worse.
