# Hand checks of sa_xor2_1 leakage and internal energy

Signoff re-simulates energy and leakage only to within a factor of 1.35. That is too loose to catch a
factor of 2, a swapped edge or a swapped sense in the characteriser, so we check one figure of each kind
against a deck built by hand. The decks share only the extracted netlist
(build/extracted/sa_xor2_1.spice) and the kit's models with the characteriser's bench. Both run at tt
(1.80 V, 25 C) with `.option gmin=1e-15 abstol=1e-15`, one instance and one ngspice process each.

tests/test_hand_checks.py runs both decks and compares the results with build/char/tt/sa_xor2_1.json and
build/lib/sameheightsynth__tt_025C_1v80.lib, so `make library` must have run first. A missing file fails
the test. The figures below come from

```
.venv/bin/python -m pytest -q -rP tests/test_hand_checks.py
```

from the project root, where `-rP` shows the line that each check prints.

## Leakage at A=1, B=0

The deck is leakage_sa_xor2_1.sp in this folder. It holds DC sources only, with VPWR and VPB at 1.8 V,
VGND and VNB at 0 V, A at 1.8 V and B at 0 V, and it runs an operating point. The test writes the model
library and netlist paths over the two marks in the deck and runs it in a temporary folder. Leakage is
taken as -1.8 V × (i(Vvpwr) + i(Vvpb)) and compared with `leakage_power` when "A&!B" of the Liberty (unit
1 nW).

Note that ngspice resolves the current through the 0.06 Ω VPWR strap poorly when the strap sits at
1.8 V. The characteriser moves every rail down by vdd to avoid this, but the hand deck keeps the plain
rails. We therefore allow 5% on the top-rail figure. The deck also prints the same current where it
returns through VGND and VNB at 0 V, and that figure is held to 1%.

| Figure | Value | Against the Liberty |
|---|---|---|
| Liberty, when "A&!B" | 0.3567 pW | |
| Hand deck, top rails | 0.3445 pW | −3.4% |
| Hand deck, ground rails | 0.3567 pW | +0.0005% |

When `klu` was added to the deck's options in a separate run, the top-rail figure came out 0.7% high
(0.3593 pW) and the ground-rail figure was unchanged to four digits. So the few percent on the top rails come from the
solver, not from the cell.

The other three states are 2.83, 2.98 and 2.93 pW, about 8 times this one. A wrong state (a swapped
input or a swapped sense) or a factor of 2 therefore lands far outside 5%. The test also asserts that
none of the other three Liberty values is within 5% of the hand figure.

## Internal energy, A rising with B=0

The figure is the output-rise energy of the timing group A positive_unate (when "!B") at slew index 3
(0.122474 ns) and load index 3 (0.00620138 pF). The deck is written by the test. A is a straight ramp
from 0 to 1.8 V that starts at 0.05 ns and lasts 0.122474 / 0.6 = 0.20412 ns, because a straight ramp
crosses 20% to 80% in 0.6 of its length. B is held at 0 V and 6.20138 fF loads X. The transient runs to
6 ns with a maximum step of 5 ps, and wrdata saves i(Vvpwr), i(Vvpb) and v(x).

The test integrates the supply current with numpy's trapezoid rule from the start of the ramp to the end
of the run:

E = −1.8 V × ∫ (i(Vvpwr) + i(Vvpb)) dt − C_load × 1.8 V × (V(X)end − V(X)start) − P_leak × (t_end − t_start)

P_leak is taken from the operating point at time 0. Its term is about 1e-8 pJ here, so it hardly matters.
The figure is compared with rise_energy[3][3] of that group in the characteriser's JSON (pJ). The Liberty
is not used here because its internal_power per related pin is the mean over the pin's two timing
groups.

| Figure | Value (pJ) | Ratio to the hand figure |
|---|---|---|
| Hand deck | 0.00840589 | 1 |
| JSON rise_energy[3][3], A positive_unate | 0.00841006 | 1.0005 |
| JSON fall_energy[3][3], A positive_unate (swapped edge) | 0.0222216 | 2.64 |
| JSON rise_energy[3][3], A negative_unate (swapped sense) | 0.0156288 | 1.86 |

The tolerance is 5%. A factor of 2 is 100% (or 50%) away, and the nearest swapped figure is 86% away.
The test asserts that both swapped figures are outside the tolerance. An earlier run of an equivalent
deck gave the same figure to within 0.01% with a maximum step of 1 ps, so 5 ps is fine for this point.

## Liberty internal power

The test also checks the writer's rule for internal power. The rise_power[3][3] of pin X related to A
in the Liberty must equal the mean of rise_energy[3][3] over the A positive_unate and A negative_unate
groups, to a relative 1e-6. In this run both gave 0.0120194517 pJ, that is (0.00841006 + 0.0156288) / 2.
