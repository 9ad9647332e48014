* Rigtap's code pins from the integer on code_sel (bench/pins.spice decodes it)
* For the decks that hold a code or sweep it: .param code sets it, `alter vcodesel` or a DC
* sweep of vcodesel moves it. The pins' high level is the including deck's pin_high(): the
* supply node v(vdd), so that AC on the supply reaches the pins as it reaches a die's pads, or
* the parameter {vdd} in a DC sweep at a fixed supply.
Vcodesel code_sel 0 {code}
Bc0 c0_src 0 V = pin_high() * bit(v(code_sel), 1)
Bc1 c1_src 0 V = pin_high() * bit(v(code_sel), 2)
Bc2 c2_src 0 V = pin_high() * bit(v(code_sel), 4)
Bc3 c3_src 0 V = pin_high() * bit(v(code_sel), 8)
Bc4 c4_src 0 V = pin_high() * bit(v(code_sel), 16)
