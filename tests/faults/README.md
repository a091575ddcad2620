# Deliberate test bugs

Patches that signoff's faults check applies to a copy of the project (`patch -p1`), each
listed as a `[[fault]]` in `signoff/sky130hd.toml` (and, for the path calculator's, in `signoff/sg13g2.toml` too) with the command that catches it and the
text that command prints.

| patch | bug | caught by |
|---|---|---|
| `mf_one.patch` | M_f set to 1 in `mle.delay` | `make gates` (held-out gate) |
| `g_swap.patch` | rise and fall g exchanged on a21oi_2's model card | `make gates` (held-out gate on B1); `tests/test_handcalc.py::test_a21oi_2_card_g_by_hand` |
| `branching.patch` | b = C_off/C_on for a path stage | `tests/test_path_calc.py::test_branching_inverter_by_hand` (b, B and F by hand, on each library's inverter) |
