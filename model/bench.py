"""Model bench: parameters from block simulations, the model in Icarus, and the transistor read it must match."""

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from sram_meas import reads, wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
OPS = ROOT / "tests/cases/model_read.ops"
COSIM = ROOT / "build/cosim/model_read.vvp"
MODEL_SOURCES = ["rtl/sequencer.sv", "benches/cosim/access_driver.sv", "model/sram16x16_model.sv",
                 "model/model_bench.sv"]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
CONTROL_HEAD = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
AC_HZ = 1e6
SWEEP_STEP = 0.002
SUPPLY_STEP = 0.05
HEADER_DROP = 0.02
TRANSISTOR_STOP_NS = 1860
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class BenchError(Exception):
    pass


# netlist text

def subckts(text):
    """Name to text of every .subckt in a netlist."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", text, re.M | re.S | re.I):
        found[match.group(1).lower()] = match.group(0)
    return found


def missing_subckts(path, defined):
    """Subcircuits of a circuit file that the sign-off netlist does not already hold."""
    own = subckts(pathlib.Path(path).read_text())
    return "".join(body for name, body in own.items() if name not in defined)


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", word.lower())
    if not match:
        raise BenchError(f"not a number: {word}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def net_capacitance(text, net, subckt="sram_array"):
    """Sum of the extracted capacitors with one terminal on net, in farads."""
    body = subckts(text).get(subckt)
    if body is None:
        raise BenchError(f"the netlist holds no subcircuit {subckt}")
    total = 0.0
    count = 0
    for line in body.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("c"):
            continue
        if (words[1] == net) == (words[2] == net):
            continue
        total += spice_number(words[3])
        count += 1
    if count == 0:
        raise BenchError(f"no extracted capacitor on {net} in {subckt}")
    return total


# tables and waveforms

def read_table(path, columns):
    """First rows of a wrdata file as floats: the scale, then the named number of vectors."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path}: no data")
    try:
        table = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: expected {columns} finite columns")
    return table


def crossing(time, signal, level, rising, after=0.0, last=False):
    """Interpolated time at which signal crosses level in the given sense after a given time."""
    above = signal > level
    edges = [k for k in np.flatnonzero(above[1:] != above[:-1]) if above[k + 1] == rising and time[k + 1] > after]
    if not edges:
        sense = "rise" if rising else "fall"
        raise BenchError(f"no {sense} through {level:.3f} V after {after * 1e9:.1f} ns")
    k = edges[-1] if last else edges[0]
    share = (level - signal[k]) / (signal[k + 1] - signal[k])
    return time[k] + share * (time[k + 1] - time[k])


def effective_current(rbl, current, sense, supply):
    """Sense trip point, and the constant current that takes rbl from supply to it in the same time.

    The discharge time over C_rbl is the integral of dV / I(V) over the swing, so the effective
    current is the swing over that integral.
    """
    order = np.argsort(rbl)
    rbl, current, sense = rbl[order], current[order], sense[order]
    high = sense > supply / 2
    if high.all() or not high.any() or not high[0] or high[-1]:
        raise BenchError("the sense output does not fall once through half the supply in the rbl sweep")
    k = np.flatnonzero(high)[-1]
    trip = rbl[k] + (supply / 2 - sense[k]) * (rbl[k + 1] - rbl[k]) / (sense[k + 1] - sense[k])
    swing = rbl >= trip
    if swing.sum() < 5 or rbl[-1] < supply - 1e-6:
        raise BenchError("the sweep does not cover the swing from the supply to the trip point")
    if np.any(current[swing] <= 0):
        raise BenchError("the read cell does not outdrive the keeper over the whole swing")
    inverse = np.trapezoid(1.0 / current[swing], rbl[swing])
    return trip, (rbl[swing][-1] - rbl[swing][0]) / inverse


# decks

def deck_head(title, header, netlist):
    return [f"* model: {title}", f".include {header}", f".include {netlist}"]


def array_ports(nets):
    ports = []
    for group in ("wbl", "wblb", "rbl", "rwl", "wwl", "flt"):
        ports += [nets.get(f"{group}{k}", nets.get(group, "0")) for k in range(16)]
    return " ".join(ports + ["vdd", "0"])


def rbl_deck(header, netlist, supply):
    """Extracted array with a read column on rbl0 and row 0 selected: C_rbl from the AC current at 0.8 vdd.

    Row 0's word line is held up with its write bit lines set, which keeps qb at vdd as a stored zero does.
    """
    nets = {"wblb": "vdd", "rbl": "vdd", "rbl0": "rbl0", "rwl0": "vdd", "wwl0": "vdd"}
    lines = deck_head("rbl capacitance on the extracted array", header, netlist) + [
        f"vsupply vdd 0 {supply}",
        f"vrbl rbl0 0 dc {0.8 * supply} ac 1",
        f"xarray {array_ports(nets)} sram_array",
        "xcolumn rbl0 vdd 0 0 dout vdd 0 read_column",
        "cdout dout 0 20f",
        *CONTROL_HEAD,
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        "let rbl_susceptance = imag(i(vrbl))",
        "wrdata rbl_ac.txt rbl_susceptance",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def cell_deck(header, netlist, supply):
    """One read column of 16 cells, row 0 selected and holding qb high: rbl swept down at two supplies.

    The extracted array takes minutes for a sweep, so the cells here are the schematic ones with the same
    devices; the other 15 hold the opposite value, as in a lone-zero read.
    """
    high = supply + SUPPLY_STEP
    lines = deck_head("read current of one cell against the keeper", header, netlist) + [
        f"vsupply vdd 0 {supply}",
        f"vrbl rbl 0 dc {supply}",
        "xcolumn rbl vdd 0 0 dout vdd 0 read_column",
        "cdout dout 0 20f",
        "xcell_0 0 vdd vdd vdd rbl vdd vdd 0 bitcell10t",
    ]
    lines += [f"xcell_{row} vdd 0 vdd 0 rbl vdd vdd 0 bitcell10t" for row in range(1, 16)]
    lines += [
        *CONTROL_HEAD,
        f"dc vrbl {supply} 0 -{SWEEP_STEP}",
        "let rbl_current = -i(vrbl)",
        "wrdata rbl_dc.txt rbl_current v(xcolumn.sense)",
        f"alter vsupply dc = {high}",
        f"dc vrbl {high} 0 -{SWEEP_STEP}",
        "let rbl_current = -i(vrbl)",
        "wrdata rbl_dc_high.txt rbl_current v(xcolumn.sense)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pulse(name, edges, vddh):
    """1.8 V tile flop output through a kit buffer, toggling at each time in edges (ns), starting low."""
    points = ["0 0"]
    level = 0.0
    for edge in edges:
        points.append(f"{edge}n {level}")
        level = vddh - level
        points.append(f"{edge + 0.2}n {level}")
    return [f"v{name} {name}_src 0 pwl({' '.join(points)})",
            f"xbuf_{name} {name}_src 0 0 vddh vddh {name}_h sky130_fd_sc_hd__buf_2"]


# Read path timing, in ns: row 1 is addressed first; the address moves to row 0, the read word line
# rises, the address goes to row 1 and back with the word line up, and the read follows.
PATH_EDGES = {"addr0": [], "rwl_en": [40], "precharge_b": [160], "latch_en": [160]}
ADDR_EDGES = [10, 70, 110]
PATH_STOP_NS = 240


def path_deck(header, netlist, supply, vddh, rbl_wire, rwl_wire):
    """Level-downs, row decoder and read columns as in the macro, around two columns of schematic cells."""
    lines = deck_head("decoder, word line, precharge release, sense and latch delays", header, netlist) + [
        f"vsupply supply 0 {supply}",
        "rsupply supply vdd 10",
        f"vhigh vddh 0 {vddh}",
        # address starts at row 1
        f"vaddr0 addr0_src 0 pwl(0 {vddh} {ADDR_EDGES[0]}n {vddh} {ADDR_EDGES[0] + 0.2}n 0 "
        f"{ADDR_EDGES[1]}n 0 {ADDR_EDGES[1] + 0.2}n {vddh} {ADDR_EDGES[2]}n {vddh} {ADDR_EDGES[2] + 0.2}n 0)",
        "xbuf_addr0 addr0_src 0 0 vddh vddh addr0_h sky130_fd_sc_hd__buf_2",
        "vlow low_src 0 0",
        "xbuf_low low_src 0 0 vddh vddh low_h sky130_fd_sc_hd__buf_2",
    ]
    for name in ("rwl_en", "precharge_b", "latch_en"):
        lines += pulse(name, PATH_EDGES[name], vddh)
    lines += [
        "xld_addr0 addr0_h a0 vdd 0 level_down",
        "xld_addr1 low_h a1 vdd 0 level_down",
        "xld_addr2 low_h a2 vdd 0 level_down",
        "xld_addr3 low_h a3 vdd 0 level_down",
        "xld_rwl_en rwl_en_h rwl_en vdd 0 level_down_x4",
        "xld_wwl_en low_h wwl_en vdd 0 level_down_x4",
        "xld_float_en low_h float_en vdd 0 level_down_x4",
        "xld_precharge_b precharge_b_h precharge_b vdd 0 level_down_x2",
        "xld_latch_en latch_en_h latch_en vdd 0 level_down_x2",
        "xld_hold low_h hold vdd 0 level_down",
        "xdecoder a0 a1 a2 a3 rwl_en wwl_en float_en "
        + " ".join(f"rwl{k}" for k in range(16)) + " " + " ".join(f"wwl{k}" for k in range(16)) + " "
        + " ".join(f"flt{k}" for k in range(16)) + " vdd 0 row_decoder",
    ]
    # two columns under test, a lone zero and a lone one in row 0, and 14 more for the enable loads
    for column in ("zero", "one"):
        lines.append(f"xread_{column} rbl_{column} precharge_b latch_en hold dout_{column} vdd 0 read_column")
        lines.append(f"cdout_{column} dout_{column} 0 20f")
        lines.append(f"cwire_{column} rbl_{column} 0 {rbl_wire:.4g}")
        for row in range(16):
            word_line = f"rwl{row}" if row < 2 else "0"
            lines.append(f"x{column}_{row} 0 0 wwl{row} {word_line} rbl_{column} vdd vdd 0 bitcell10t")
    for column in range(14):
        lines.append(f"xread_{column} rbl_{column} precharge_b latch_en hold dout_{column} vdd 0 read_column")
        lines.append(f"cdout_{column} dout_{column} 0 20f")
        lines.append(f"cwire_{column} rbl_{column} 0 {rbl_wire:.4g}")
        lines.append(f"xload_{column} 0 0 wwl0 rwl0 rbl_{column} vdd vdd 0 bitcell10t")
    lines.append(f"cwire_rwl0 rwl0 0 {rwl_wire:.4g}")
    lines.append(f"cwire_rwl1 rwl1 0 {rwl_wire:.4g}")

    # stored data: row 0 reads a zero in column zero and a one in column one, the other rows the opposite
    for row in range(16):
        zero_q, one_q = ("0", f"{supply}") if row == 0 else (f"{supply}", "0")
        lines.append(f".ic v(xzero_{row}.q)={zero_q} v(xzero_{row}.qb)={supply if row == 0 else 0}")
        lines.append(f".ic v(xone_{row}.q)={one_q} v(xone_{row}.qb)={0 if row == 0 else supply}")
    # both outputs start opposite to the data they read, so that each edge is seen
    lines.append(f".ic v(xread_one.stored)={supply} v(xread_one.stored_b)=0")
    lines.append(f".ic v(xread_zero.stored)=0 v(xread_zero.stored_b)={supply}")
    lines += [
        *CONTROL_HEAD,
        f"tran 0.2n {PATH_STOP_NS}n",
        "wrdata path.txt v(addr0_h) v(rwl_en_h) v(precharge_b_h) v(latch_en_h) v(rwl0) v(precharge_b)"
        " v(rbl_zero) v(dout_zero) v(dout_one) v(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


HEADER_RELEASE_NS = 20
HEADER_STOP_NS = 400


def header_deck(header, netlist, supply, vddh):
    """Periphery header with vddp held just below vdd: C_vddp by AC while asleep, then turn-on and resistance."""
    lines = deck_head("periphery header resistance, vddp capacitance and turn-on", header, netlist) + [
        f"vsupply vdd 0 {supply}",
        f"vhigh vddh 0 {vddh}",
        f"vsleep sleep_src 0 pwl(0 {vddh} {HEADER_RELEASE_NS}n {vddh} {HEADER_RELEASE_NS + 0.2}n 0)",
        "xbuf_sleep sleep_src 0 0 vddh vddh sleep_h sky130_fd_sc_hd__buf_2",
        "xld_sleep sleep_h sleep vdd 0 level_down",
        "xheader sleep vddp vdd 0 periphery_header",
        f"vforce vddp 0 dc {supply - HEADER_DROP} ac 1",
        *CONTROL_HEAD,
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        "let vddp_susceptance = imag(i(vforce))",
        "wrdata header_ac.txt vddp_susceptance",
        f"tran 0.1n {HEADER_STOP_NS}n",
        "let header_current = i(vforce)",
        "wrdata header.txt v(sleep_h) v(xheader.gate) header_current",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transistor_deck(header, netlist, extra):
    """One write and one read of row 7 through the sequencer, as the whole-macro benches run it."""
    rig = (ROOT / "benches/macro_rig.inc").read_text()
    macro = (ROOT / "circuits/sram16x16.sp").read_text()
    lines = deck_head("transistor read, whole macro on the extracted array", header, netlist) + [
        extra, macro, rig,
        f'.model driver d_cosim simulation="ivlng" sim_args=["{COSIM}"] delay=20p',
        "vsupply supply 0 {vdd}",
        "rsupply supply vdd 10",
        ".options klu bypass=1",
        *CONTROL_HEAD,
        "save vdd rst_n strobe done unknown " + " ".join(f"dout{k} expected{k}" for k in range(16)),
        f"tran 5n {TRANSISTOR_STOP_NS}n uic",
        "wrdata read.txt vdd rst_n strobe done unknown " + " ".join(f"dout{k} expected{k}" for k in range(16)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# runs

def run(command, log_path, cwd, timeout):
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} {command[-1]}: time-out after {timeout} s") from None
    text = pathlib.Path(log_path).read_text()
    if result.returncode != 0:
        raise BenchError(f"{command[0]} {command[-1]}: exit {result.returncode}, see {log_path}")
    return text


def check_spice_log(text, name):
    for line in text.splitlines():
        if re.match(r"\s*(error|fatal)", line, re.I) or "measurement failed" in line.lower():
            raise BenchError(f"{name}: {line.strip()}")


def start_spice(directory, name, text):
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    log = open(directory / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=directory, stdout=log, stderr=subprocess.STDOUT)
    return process, log


def finish_spice(directory, name, process, log, timeout):
    try:
        code = process.wait(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise BenchError(f"{name}.sp: time-out after {timeout} s") from None
    finally:
        log.close()
    text = (directory / f"{name}.log").read_text()
    if code != 0:
        raise BenchError(f"{name}.sp: ngspice exit {code}, see {name}.log")
    check_spice_log(text, f"{name}.sp")


def spice(directory, name, text, timeout):
    process, log = start_spice(directory, name, text)
    finish_spice(directory, name, process, log, timeout)


# measurements

def rbl_figures(directory, supply):
    susceptance = read_table(directory / "rbl_ac.txt", 2)[0, 1]
    capacitance = susceptance / (2 * math.pi * AC_HZ)
    sweeps = []
    for name, level in (("rbl_dc.txt", supply), ("rbl_dc_high.txt", supply + SUPPLY_STEP)):
        table = read_table(directory / name, 3)
        sweeps.append(effective_current(table[:, 0], table[:, 1], table[:, 2], level))
    (trip, current), (_, current_high) = sweeps
    if current_high <= current:
        raise BenchError("the read current does not grow with the supply")
    return {
        "c_rbl_ff": abs(capacitance) * 1e15,
        "v_trip": trip,
        "i_read_na": current * 1e9,
        "read_decade_v": SUPPLY_STEP / math.log10(current_high / current),
    }


def path_figures(directory, supply, vddh, trip):
    table = read_table(directory / "path.txt", 11)
    time = table[:, 0]
    addr, rwl_en, precharge, latch, rwl0, precharge_low, rbl, dout_zero, dout_one, vdd = table[:, 1:].T
    half = vddh / 2
    level = np.mean(vdd[time > 1e-9])
    word_line_in = crossing(time, rwl_en, half, True)
    word_line = crossing(time, rwl0, 0.9 * level, True, after=word_line_in) - word_line_in
    decode_in = crossing(time, addr, half, False, after=(ADDR_EDGES[2] - 1) * 1e-9)
    decode = crossing(time, rwl0, 0.9 * level, True, after=decode_in) - decode_in
    release_in = crossing(time, precharge, half, True)
    release = crossing(time, precharge_low, 0.9 * level, True, after=release_in) - release_in
    latch_in = crossing(time, latch, half, True)
    latch_out = crossing(time, dout_one, 0.9 * level, True, after=latch_in) - latch_in
    tripped = crossing(time, rbl, trip, False, after=release_in)
    settled = crossing(time, dout_zero, 0.1 * level, False, after=tripped, last=True)
    if dout_zero[-1] > 0.1 * level or dout_one[-1] < 0.9 * level:
        raise BenchError("the path deck read the wrong data")
    return {
        "t_decode_ns": decode * 1e9,
        "t_word_line_ns": word_line * 1e9,
        "t_release_ns": release * 1e9,
        "t_latch_ns": latch_out * 1e9,
        "t_sense_ns": (settled - tripped) * 1e9,
        "t_column_discharge_ns": (tripped - release_in) * 1e9,
    }


def header_figures(directory, supply, vddh):
    susceptance = read_table(directory / "header_ac.txt", 2)[0, 1]
    table = read_table(directory / "header.txt", 4)
    time, sleep, gate, current = table.T
    released = crossing(time, sleep, vddh / 2, False)
    turned_on = crossing(time, gate, supply / 2, False, after=released)
    if current[-1] <= 0:
        raise BenchError("no current through the periphery header after release")
    return {
        "header_ohm": HEADER_DROP / current[-1],
        "c_vddp_pf": abs(susceptance) / (2 * math.pi * AC_HZ) * 1e12,
        "t_header_on_ns": (turned_on - released) * 1e9,
    }


def model_access(directory, supply, figures):
    parameters = {
        "Supply": supply,
        "DecodeNs": figures["t_decode_ns"],
        "WordLineNs": figures["t_word_line_ns"],
        "ReleaseNs": figures["t_release_ns"],
        "RblCapFf": figures["c_rbl_ff"],
        "ReadCurrentNa": figures["i_read_na"],
        "ReadSupplyV": supply,
        "ReadDecadeV": figures["read_decade_v"],
        "SenseTrip": figures["v_trip"] / supply,
        "SenseNs": figures["t_sense_ns"],
        "LatchNs": figures["t_latch_ns"],
        "HeaderOhm": figures["header_ohm"],
        "PeripheryCapPf": figures["c_vddp_pf"],
        "HeaderTurnOnNs": figures["t_header_on_ns"],
    }
    command = ["iverilog", "-g2012", "-Wall", "-s", "model_bench", f"-DOPS_FILE=\"{OPS}\"",
               "-o", str(directory / "model_bench.vvp")]
    command += [f"-Pmodel_bench.{name}={value:.6g}" for name, value in parameters.items()]
    command += [str(ROOT / source) for source in MODEL_SOURCES]
    run(command, directory / "iverilog.log", directory, 120)
    text = run(["vvp", "-n", str(directory / "model_bench.vvp")], directory / "model.log", directory, 120)
    printed = dict(re.findall(r"^(\w+) = ([-0-9.eE+]+)$", text, re.M))
    for name in ("reads", "bit_errors", "unknown_controls", "t_access_ns"):
        if name not in printed:
            raise BenchError(f"the model bench printed no {name}")
    if float(printed["reads"]) != reads.planned_reads(OPS):
        raise BenchError("the model bench ran the wrong number of reads")
    if float(printed["bit_errors"]) != 0 or float(printed["unknown_controls"]) != 0:
        raise BenchError(f"the model read wrong data: {printed['bit_errors']} bit errors")
    return float(printed["t_access_ns"])


def transistor_access(directory):
    waves = wrdata.load(directory / "read.txt")
    result = reads.evaluate(waves)
    reads.run_check(waves, result, OPS)
    errors = sum(read.errors for read in result)
    if errors:
        raise BenchError(f"the transistor read gave {errors} bit errors")
    return max(read.access for read in result) * 1e9


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDH")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    for path in (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], COSIM):
        if not pathlib.Path(path).is_file():
            raise BenchError(f"{path}: missing")
    return (pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
            pathlib.Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
            float(os.environ["SIGNOFF_VDDH"]))


def main():
    try:
        header, netlist, directory, supply, vddh = environment()
        (directory / ".spiceinit").write_text(SPICEINIT)
        netlist_text = netlist.read_text()
        defined = set(subckts(netlist_text))
        kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
        buffer = subckts(kit.read_text()).get("sky130_fd_sc_hd__buf_2")
        if buffer is None:
            raise BenchError(f"{kit}: no sky130_fd_sc_hd__buf_2")
        extra = buffer + missing_subckts(ROOT / "circuits/level_down.sp", defined)

        # The transistor read runs while the block decks follow one another, so two cores at most.
        macro = start_spice(directory, "transistor_read", transistor_deck(header, netlist, extra))
        try:
            figures = {
                "c_rbl_wire_ff": net_capacitance(netlist_text, "rbl0") * 1e15,
                "c_rwl_wire_ff": net_capacitance(netlist_text, "rwl0") * 1e15,
            }
            spice(directory, "rbl", rbl_deck(header, netlist, supply), 300)
            spice(directory, "cell", cell_deck(header, netlist, supply), 120)
            figures.update(rbl_figures(directory, supply))
            path = path_deck(header, netlist, supply, vddh, figures["c_rbl_wire_ff"] * 1e-15,
                             figures["c_rwl_wire_ff"] * 1e-15)
            spice(directory, "path", path.replace(f".include {netlist}", f".include {netlist}\n{extra}"), 300)
            figures.update(path_figures(directory, supply, vddh, figures["v_trip"]))
            header_text = header_deck(header, netlist, supply, vddh)
            spice(directory, "header", header_text.replace(f".include {netlist}", f".include {netlist}\n{extra}"),
                  120)
            figures.update(header_figures(directory, supply, vddh))
            figures["t_discharge_ns"] = (figures["c_rbl_ff"] * 1e-15 * (supply - figures["v_trip"])
                                         / (figures["i_read_na"] * 1e-9) * 1e9)
            figures["t_model_access_ns"] = model_access(directory, supply, figures)
        except BaseException:
            macro[0].kill()
            macro[0].wait()
            macro[1].close()
            raise
        finish_spice(directory, "transistor_read", *macro, timeout=1500)
        figures["t_transistor_access_ns"] = transistor_access(directory)
    except (BenchError, wrdata.WaveformError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    model, transistor = figures["t_model_access_ns"], figures["t_transistor_access_ns"]
    figures["error_pct"] = abs(model - transistor) / transistor * 100
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
