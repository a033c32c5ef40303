from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def devices(path, subcircuit):
    """Model and size of every transistor of one subcircuit, by instance name."""
    found = {}
    inside = False
    for line in (ROOT / path).read_text().splitlines():
        words = line.split(";")[0].split()
        if words[:2] == [".subckt", subcircuit]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].startswith("xm"):
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            found[words[0]] = (words[5], sizes["w"], sizes["l"], sizes["ng"])
    return found


def test_replicas_have_the_sizes_of_the_ota():
    ota = devices("design/ota.spice", "ota")
    replicas = devices("benches/ota_margins.spice", "ota_margins")
    assert len(replicas) == 15
    for name, size in replicas.items():
        assert ota[name] == size, name
