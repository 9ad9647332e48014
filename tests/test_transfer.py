"""The ideal transfer function and the pins' decoding, read from bench/transfer.spice."""

import pytest

from rigtap import transfer


def test_the_definitions_give_the_specification_s_transfer_function():
    assert (transfer.VREF, transfer.CODES, transfer.TRIMS, transfer.EDGE) == (0.9, 32, 16, 200e-12)
    for trim in range(16):
        assert transfer.span(trim) == 0.330 + trim * 0.140 / 15
        for code in range(32):
            assert transfer.level(code, trim) == 0.9 + (code - 15.5) * transfer.span(trim) / 31
    assert transfer.level(0, 15, vref=0.91) == pytest.approx(0.675)


def test_bit_decodes_an_integer_as_the_decks_do():
    for code in range(64):
        assert [transfer.bit(code, 2 ** i) for i in range(6)] == [(code >> i) & 1 for i in range(6)]


def test_a_line_the_reader_does_not_take_fails(tmp_path):
    for text in (".param vref_v=0.9\nVref a 0 0.9\n",                  # an element
                 ".func span(t) = {0.330 + t*x}\n",                     # an unknown name
                 ".func span(t) = {0.330 + t**2}\n.param a=1\n",        # not an operator ngspice has
                 ".param vref_v=0.9volts\n"):                           # not a number
        path = tmp_path / "defs.spice"
        path.write_text(text)
        with pytest.raises(transfer.DefinitionError):
            params, funcs = transfer.read_definitions(path)
            transfer.compile_functions(params, funcs)


def test_out_of_range_codes_fail():
    with pytest.raises(ValueError):
        transfer.span(16)
    with pytest.raises(ValueError):
        transfer.level(32, 0)
