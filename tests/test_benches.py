# ---------------------------------------------------------------
# test_benches.py  probed channel copy against the top level
# ---------------------------------------------------------------
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def subcircuit(path, name):
    text = path.read_text()
    found = re.search(rf"(?ms)^\.subckt {name} (.*?)$(.*?)^\.ends", text)
    assert found, f"no .subckt {name} in {path.name}"
    ports = found[1].split()
    elements = sorted(line.split() for line in found[2].splitlines() if line.strip() and not line.startswith("*"))
    return ports, elements


def probed_copy_differs_only_at_the_probe(top, probed):
    top_ports, top_elements = top
    probed_ports, probed_elements = probed
    if probed_ports != top_ports + ["oa"]:
        return False
    renamed = [[word if not (element[0] == "XOTA" and index == 5) else "out" for index, word in enumerate(element)]
               for element in probed_elements]
    ota = next(element for element in probed_elements if element[0] == "XOTA")
    return ota[5] == "oa" and sorted(renamed) == top_elements


def test_stability_deck_probes_the_channel_as_built():
    top = subcircuit(ROOT / "spice/channel.spice", "channel")
    probed = subcircuit(ROOT / "benches/stability.sp", "channel_probed")
    assert probed_copy_differs_only_at_the_probe(top, probed)


def test_a_changed_connection_is_caught():
    ports, elements = subcircuit(ROOT / "benches/stability.sp", "channel_probed")
    changed = [list(element) for element in elements]
    feedback = next(element for element in changed if element[0] == "XFB")
    feedback[3], feedback[4] = feedback[4], feedback[3]
    top = subcircuit(ROOT / "spice/channel.spice", "channel")
    assert not probed_copy_differs_only_at_the_probe(top, (ports, changed))
