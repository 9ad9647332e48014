"""The loop-gain benches rebuild rigtap and refbuf flat around their probes; this keeps
every device there equal in kind and size to the product netlists."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def devices(path):
    """{instance name: (kind or value, sorted parameters)} of the element lines in a file."""
    found = {}
    for line in (ROOT / path).read_text().splitlines():
        line = line.split(" $ ")[0].strip()
        if not line or line[0] not in "XxCc":
            continue
        tokens = line.split()
        params = sorted(token for token in tokens[1:] if "=" in token)
        plain = [token for token in tokens[1:] if "=" not in token]
        found[tokens[0].lower()] = (plain[-1].lower(), tuple(params))
    return found


def test_loop_benches_match_refbuf_and_rigtap():
    flat = devices("bench/loops.spice")
    product = devices("netlist/refbuf.spice")
    product.update({name: kind for name, kind in devices("netlist/rigtap.spice").items() if name != "xref"})
    missing = sorted(set(product) - set(flat))
    differ = sorted(name for name in product if name in flat and flat[name] != product[name])
    assert not missing, f"not in the loop benches: {missing}"
    assert not differ, f"sized differently in the loop benches: {differ}"
