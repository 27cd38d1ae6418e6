# ---------------------------------------------------------------
# test_saturation_bench.py  bench copies against the drawn OTA
# ---------------------------------------------------------------
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# bench copy and the OTA device it stands for
COPIES = {"xtail": "XM5", "xsink": "XM7", "xsink_op": "XM7", "xpair": "XM1"}


def sizes(text, name):
    found = re.search(rf"(?mi)^{name}\s.*?\bw=(\S+)\s+l=(\S+)\s+ng=(\S+)", text)
    assert found, f"no device {name}"
    return found.groups()


def copies_match(ota_text, bench_text):
    return all(sizes(bench_text, copy) == sizes(ota_text, device) for copy, device in COPIES.items())


def test_copies_have_the_drawn_sizes():
    ota = (ROOT / "cells/ota.net").read_text()
    bench = (ROOT / "benches/saturation.sp").read_text()
    assert copies_match(ota, bench)


def test_a_resized_tail_is_caught():
    ota = (ROOT / "cells/ota.net").read_text()
    bench = (ROOT / "benches/saturation.sp").read_text()
    w, l, ng = sizes(ota, "XM5")
    resized = re.sub(rf"(?m)^(XM5\s.*?)\bl={re.escape(l)}", r"\g<1>l=1u", ota)
    assert sizes(resized, "XM5") != (w, l, ng)
    assert not copies_match(resized, bench)


def test_a_missing_copy_fails():
    ota = (ROOT / "cells/ota.net").read_text()
    bench = (ROOT / "benches/saturation.sp").read_text()
    without = "\n".join(line for line in bench.splitlines() if not line.startswith("xsink "))
    with pytest.raises(AssertionError, match="no device xsink"):
        copies_match(ota, without)
