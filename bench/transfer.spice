* Rigtap's pin and transfer definitions, written once
* The pins' source impedance and code edges, the integer-to-bit decoding and the ideal
* transfer function, for every whole-circuit deck (bench/pins.spice includes this file) and
* for the command benches' decks that wire their own pins (trim_step, model_va).
* rigtap.transfer reads this file, so the posts judge levels by the same lines.

* bit of weight d (1, 2, 4, ...) of the integer n: 0 or 1, for B-sources and .param expressions
.func bit(n, d) = {floor((n+0.5)/d) - 2*floor((n+0.5)/(2*d))}

* the ideal transfer function: span S(t) = V(31) - V(0) at trim code t, level of code k
* codes and trim codes of the 5-bit mode
.param codes=32 trims=16
.param vref_v=0.9
.func span(t) = {0.330 + t*0.140/15}
.func level(k, t) = {vref_v + (k - 15.5)*span(t)/31}

* the pins: source impedance and code edges
.param rpin=1k edge=200p
