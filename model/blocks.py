"""Block simulations at one corner for the loop model, on the circuits of the block benches."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
CAPACITORS = {"cs1": "xcs1p", "ci1": "xci1p", "cs2": "xcs2p", "cr2": "xcr2p", "ci2": "xci2p"}
CAP_FREQUENCY = 1e6
STEP_START = 1e-6
COMPARATORS = 8
OFFSET_RANGE = 40e-3
OFFSET_TRIALS = 8
FIRST_CLOCK = 0.3e-6  # the bench's 1 us of idle start is not needed for one decision


class BlockError(RuntimeError):
    """A block simulation failed or its result cannot be read."""


# DECK TEXT
def circuit_of(bench, netlist):
    """The circuit lines of a bench deck, without title or control section.

    Includes of files whose subcircuits the netlist already holds are dropped, and the others
    made absolute, so the deck runs in any folder.
    """
    path = ROOT / "benches" / bench
    if not path.is_file():
        raise BlockError(f"{path}: no such bench")
    provided = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))
    lines = []
    for line in path.read_text().splitlines()[1:]:
        words = line.split()
        if words[:1] == [".control"]:
            break
        if words[:1] == [".end"]:
            continue
        if words[:1] == [".include"]:
            target = Path(os.path.expandvars(words[1]))
            if not target.is_absolute():
                target = (path.parent / target).resolve()
            if not target.is_file():
                raise BlockError(f"{path}: included file {words[1]} not found")
            defined = set(re.findall(r"^\.subckt\s+(\S+)", target.read_text(), re.M | re.I))
            if defined and defined <= provided:
                continue
            line = f".include {target}"
        lines.append(line)
    return lines


def subcircuit_lines(netlist, name):
    """Device lines of one subcircuit of the netlist, continuation lines joined."""
    found, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].startswith("+") and found:
            found[-1] += " " + line.lstrip("+ ")
        elif inside and not words[0].startswith("*"):
            found.append(line.split(";")[0].strip())
    if not found:
        raise BlockError(f"{netlist}: no subcircuit {name}")
    return found


def pair_replica(netlist):
    """The tail and input pair of the ota, copied from the netlist onto the gm-curve nodes."""
    ports = {"tail": "gm_tail", "ibias": "gm_ibias", "vdd": "vdd", "vgb": "gm_vgb", "inp": "gm_wp",
             "inn": "gm_wn", "o1n": "gm_dn", "o1p": "gm_dp"}
    devices = {line.split()[0]: line for line in subcircuit_lines(netlist, "ota")}
    missing = [name for name in ("xmt", "xm1", "xm2") if name not in devices]
    if missing:
        raise BlockError(f"{netlist}: the ota has no {', '.join(missing)} (an extracted ota has "
                         "renumbered devices and no gm-curve replica)")
    lines = []
    for name in ("xmt", "xm1", "xm2"):
        words = devices[name].split()
        nodes = [ports.get(node, None) for node in words[1:5]]
        if None in nodes:
            raise BlockError(f"{netlist}: {name} connects to {' '.join(words[1:5])}, not to the pair's nodes")
        lines.append(" ".join([f"xgm_{name[1:]}"] + nodes + words[5:]))
    return lines


def capacitor_arrays(top=ROOT / "design" / "mica_delta.spice"):
    """The capacitor-array subcircuit of each loop capacitor, read from the top level."""
    instances = {}
    for line in Path(top).read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0] in CAPACITORS.values():
            instances[words[0]] = words[3]
    arrays = {}
    for name, instance in CAPACITORS.items():
        if instance not in instances:
            raise BlockError(f"{top}: no capacitor instance {instance}")
        arrays[name] = instances[instance]
    return arrays


def mismatch_header(header):
    """The corner's header with the MOS library's mismatch section."""
    text = Path(header).read_text()
    changed, count = re.subn(r"(cornerMOSlv\.lib\s+mos_\w+?)(\s*)$", r"\1_mismatch\2", text, flags=re.M)
    if count != 1:
        raise BlockError(f"{header}: no single cornerMOSlv.lib line to take the mismatch section")
    return changed


def noise_deck(header, netlist):
    """The circuit of ota1.sp alone, for .noise at the wells.

    Any other source in the deck, even the capacitor probes on their own nodes, moved the
    low-frequency noise by up to three decades from run to run at ss_cold and with a forward-
    biased well, so the noise has a deck of its own.
    """
    lines = ["model characterisation of the ota noise, from the circuit of ota1.sp",
             f".include {header}", f".include {netlist}"] + circuit_of("ota1.sp", netlist)
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "op",
              "alter vip acmag=0", "alter vin acmag=0", "alter vnz acmag=1", "set sqrnoise",
              "noise v(outp_o, outn_o) vnz dec 20 1 100meg",
              "setplot previous", "wrdata noise.txt inoise_spectrum",
              "echo \"figure done = 1\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stepped_circuit(bench, netlist):
    """The circuit of an ota bench with its references swapped at STEP_START."""
    circuit = circuit_of(bench, netlist)
    stepped = 0
    for index, line in enumerate(circuit):
        words = line.split()
        if words[:1] in (["vrefp"], ["vrefn"]):
            level = float(words[3])
            other = 0.35 if words[0] == "vrefp" else 0.85
            circuit[index] = (f"{words[0]} {words[1]} {words[2]} pwl(0 {level} {STEP_START} {level} "
                              f"{STEP_START + 2e-9} {other})")
            stepped += 1
    if stepped != 2:
        raise BlockError(f"{bench}: the reference sources vrefp and vrefn were not found")
    return circuit


def second_deck(header, netlist):
    """The second integrator's AC gain and reference step, from the circuit of ota2.sp."""
    lines = ["model characterisation of the second integrator, from the circuit of ota2.sp",
             f".include {header}", f".include {netlist}"] + stepped_circuit("ota2.sp", netlist)
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              "ac dec 20 1 1g",
              "let gain = abs((v(outp_o) - v(outn_o))/(v(wp) - v(wn)))",
              "wrdata ac.txt gain",
              f"tran 2n {STEP_START + 3e-6}",
              "let vod = v(outp_o) - v(outn_o)", "wrdata step.txt vod",
              "echo \"figure done = 1\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ota_deck(header, netlist):
    circuit = stepped_circuit("ota1.sp", netlist)
    arrays = capacitor_arrays()
    lines = [f"model characterisation of the ota, from the circuit of ota1.sp",
             f".include {header}", f".include {netlist}",
             f".include {ROOT / 'design' / 'cmim_arrays.spice'}"]
    lines += circuit
    lines += ["", "* GM CURVE: TAIL AND PAIR COPIED, DRAINS HELD AT THEIR REST LEVEL",
              "* The copy's gates sit on ideal copies of the bias nodes, so it loads nothing of the ota.",
              "egm_vgb gm_vgb 0 vgb 0 1", "egm_ibias gm_ibias 0 iota1 0 1"]
    lines += pair_replica(netlist)
    lines += ["vgm_dn gm_dn 0 dc 0.4", "vgm_dp gm_dp 0 dc 0.4", "vgm_cm gm_cm 0 dc 0.6",
              "vgm_id gm_id 0 dc 0", "egm_wp gm_wp gm_cm gm_id 0 0.5", "egm_wn gm_wn gm_cm gm_id 0 -0.5"]
    lines += ["", "* LOOP CAPACITORS, EACH FROM ITS SOURCE"]
    for name, array in arrays.items():
        lines += [f"vcap_{name} cap_{name} 0 dc 0 ac 1", f"xcap_{name} cap_{name} 0 {array}"]
    lines += ["vcap_none cap_none 0 dc 0 ac 1"]
    names = list(arrays) + ["none"]
    magnitudes = [f"let current_{name} = abs(i(vcap_{name}))" for name in names]
    capacities = " ".join(f"current_{name}" for name in names)
    lines += [
        "", ".control", "set wr_singlescale", "set wr_vecnames", "op",
        "let rest = v(xota.o1n)", "echo \"figure stage1_v = $&rest\"",
        "let restp = v(xota.o1p)", "let wells = (v(wp) + v(wn))/2",
        "alter vgm_dn dc = $&rest", "alter vgm_dp dc = $&restp", "alter vgm_cm dc = $&wells",
        "",
        "ac dec 20 1 1g",
        "let gain = abs((v(outp_o) - v(outn_o))/(v(wp) - v(wn)))",
        "wrdata ac.txt gain",
        f"ac lin 1 {CAP_FREQUENCY} {CAP_FREQUENCY}",
        *magnitudes,
        f"wrdata caps.txt {capacities}",
        "",
        "* The step runs before the sweeps, so its operating point starts from the rest state",
        "* and not from the end of a sweep, where it failed with a narrowed input pair.",
        f"tran 2n {STEP_START + 3e-6}",
        "let vod = v(outp_o) - v(outn_o)", "wrdata step.txt vod",
        "",
        "* The sweeps are read to a part in a thousand, the simulator's default; at the harness's",
        "* tighter reltol a narrowed input pair failed to solve sweep points at ss_cold.",
        "option reltol=1e-3",
        "dc vnz -0.9 0.9 0.005",
        "let vid = v(wp) - v(wn)", "let vod = v(outp_o) - v(outn_o)", "wrdata transfer.txt vid vod",
        "",
        "dc vgm_id -0.6 0.6 0.005",
        "let difference = i(vgm_dn) - i(vgm_dp)", "wrdata gm.txt difference",
        "echo \"figure done = 1\"",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def comparator_deck(header_text, netlist):
    own = {"bsrcp", "bsrcn", "rsp", "rsn", "cip", "cin", "xdut", "xout", "cbit"}
    nodes = {"srcp", "srcn", "inp", "inn", "q", "qb", "bit"}
    shared, per = [], []
    for line in circuit_of("comparator.sp", netlist):
        words = line.split()
        if words[:1] == [".save"]:
            continue
        (per if words and words[0] in own else shared).append(line)
    if len(per) != len(own):
        raise BlockError("comparator.sp: the comparator's own lines were not all found")
    lines = ["model characterisation of the comparator offset over a mismatch set", header_text,
             f".include {netlist}"] + shared
    # Each comparator gets its offset from two sources in series with its inputs, which alter
    # changes without parsing the deck again; a new parse would cost as much as the run.
    for k in range(COMPARATORS):
        for line in per:
            words = line.split()
            renamed = [words[0] + f"_{k}"] + [f"{word}_{k}" if word in nodes else word for word in words[1:]]
            if words[0] in ("rsp", "rsn"):
                side = words[0][-1]
                lines.append(f"voff{side}_{k} off{side}_{k} {renamed[1]} dc 0")
                renamed[1] = f"off{side}_{k}"
            lines.append(" ".join(renamed))
    first = FIRST_CLOCK
    control = [".control", f"alterparam tfirst = {first}", "alterparam vstep = 0", "reset",
               f"let tdecide = {first} + 3.90625e-6/2 - 20e-9"]
    for k in range(COMPARATORS):
        control += [f"let low_{k} = {-OFFSET_RANGE}", f"let high_{k} = {OFFSET_RANGE}"]
    control += [f"repeat {OFFSET_TRIALS}"]
    for k in range(COMPARATORS):
        control += [f"let trial_{k} = (low_{k} + high_{k})/2", f"let half_{k} = trial_{k}/2",
                    f"let minus_{k} = -trial_{k}/2", f"alter voffp_{k} dc = $&half_{k}",
                    f"alter voffn_{k} dc = $&minus_{k}"]
    control += ["tran 0.5n $&tdecide 0 5n uic"]
    for k in range(COMPARATORS):
        control += [f"meas tran qd_{k} find v(q_{k}) at=$&tdecide",
                    f"meas tran qbd_{k} find v(qb_{k}) at=$&tdecide",
                    f"if qd_{k} > qbd_{k}", f"let high_{k} = trial_{k}", "else", f"let low_{k} = trial_{k}", "end"]
    control += ["destroy all", "end"]
    for k in range(COMPARATORS):
        control += [f"let offset_{k} = (low_{k} + high_{k})/2", f"echo \"figure offset_{k} = $&offset_{k}\""]
    control += ["echo \"figure done = 1\"", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# RUNS
def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        if not (kit / name).is_file():
            raise BlockError(f"OSDI model {kit / name} not found (PDK_ROOT)")
        lines.append(f"osdi '{kit / name}'")
    return "\n".join(lines) + "\n"


def start(folder, deck):
    """Start ngspice on deck in its own folder; returns the process."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    log = open(folder / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)


def finish(folder, process, timeout):
    """Wait for a run and return its figures; any error or a missing end is a failure."""
    try:
        code = process.wait(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise BlockError(f"{folder}: ngspice ran past {timeout} s") from None
    text = (folder / "run.log").read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.match(r"\s*(error|fatal)", line, re.I) or "timestep too small" in line.lower()
           or "no such vector" in line.lower()]
    if code != 0 or bad:
        raise BlockError(f"{folder}: ngspice failed: {bad[0].strip() if bad else f'exit code {code}'}")
    figures = {}
    for match in re.finditer(r"^figure (\w+) = (\S+)", text, re.M):
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BlockError(f"{folder}: figure {match.group(1)} reads {match.group(2)!r}") from None
    if figures.get("done") != 1:
        raise BlockError(f"{folder}: the run did not reach its end")
    return figures


def read_table(path, columns, rows_needed=2):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < rows_needed + 1:
        raise BlockError(f"{path}: fewer than {rows_needed} rows")
    header = [word.lower() for word in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise BlockError(f"{path}:{number}: not a row of numbers") from None
        if len(rows[-1]) != len(header):
            raise BlockError(f"{path}:{number}: {len(rows[-1])} columns, {len(header)} named")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: values that are not finite")
    result = {}
    for column in columns:
        if column.lower() not in header:
            raise BlockError(f"{path}: no column {column} in {' '.join(header)}")
        result[column] = data[:, header.index(column.lower())]
    return result


def simulate(header, netlist, folder, timeout=900):
    """Run the ota and comparator decks side by side; return their curves and figures."""
    folder = Path(folder)
    ota_folder, noise_folder = folder / "ota", folder / "noise"
    second_folder, comparator_folder = folder / "second", folder / "comparator"
    decks = {ota_folder: ota_deck(header, netlist), noise_folder: noise_deck(header, netlist),
             second_folder: second_deck(header, netlist),
             comparator_folder: comparator_deck(mismatch_header(header), netlist)}

    # The comparator's run is the longest, so the ota runs follow each other beside it.
    comparator = start(comparator_folder, decks[comparator_folder])
    failures, figures = [], {}
    for run_folder in (ota_folder, noise_folder, second_folder):
        try:
            figures[run_folder.name] = finish(run_folder, start(run_folder, decks[run_folder]), timeout)
        except BlockError as error:
            failures.append(str(error))
    try:
        figures["comparator"] = finish(comparator_folder, comparator, timeout)
    except BlockError as error:
        failures.append(str(error))
    if failures:
        raise BlockError("; ".join(failures))

    arrays = capacitor_arrays()
    caps = read_table(ota_folder / "caps.txt", ["frequency"] + [f"current_{name}" for name in list(arrays) + ["none"]],
                      rows_needed=1)
    capacitance = {}
    for name in arrays:
        current = float(caps[f"current_{name}"][0]) - float(caps["current_none"][0])
        capacitance[name] = current / (2 * math.pi * CAP_FREQUENCY)
    offsets = [figures["comparator"].get(f"offset_{k}") for k in range(COMPARATORS)]
    if None in offsets:
        raise BlockError(f"{comparator_folder}: an offset was not printed")
    edge = OFFSET_RANGE * (1 - 2.0 ** (1 - OFFSET_TRIALS))
    if any(abs(offset) >= edge for offset in offsets):
        raise BlockError(f"{comparator_folder}: an offset search reached its range of {OFFSET_RANGE * 1e3:g} mV")
    return {
        "ac": read_table(ota_folder / "ac.txt", ["frequency", "gain"]),
        "noise": read_table(noise_folder / "noise.txt", ["frequency", "inoise_spectrum"]),
        "transfer": read_table(ota_folder / "transfer.txt", ["v-sweep", "vid", "vod"]),
        "gm": read_table(ota_folder / "gm.txt", ["v-sweep", "difference"]),
        "step": read_table(ota_folder / "step.txt", ["time", "vod"]),
        "ac2": read_table(second_folder / "ac.txt", ["frequency", "gain"]),
        "step2": read_table(second_folder / "step.txt", ["time", "vod"]),
        "capacitance": capacitance,
        "offsets": offsets,
        "stage1_v": figures["ota"].get("stage1_v"),
    }
