"""Model bench: parameters from block simulations, the model in Icarus, and the transistor read it must match."""

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from sram_meas import reads, snm, wrdata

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
# reset, periphery wake and the tail after done, then one access period per read or write
TRANSISTOR_SETTLE_NS = 860
# the rig's driver_delay: every sequencer output, done among them, reaches the macro this long after its clock edge
DRIVER_DELAY_NS = float(re.search(r"^\.param driver_delay=([0-9.]+)n$", (ROOT / "benches/macro_rig.inc").read_text(),
                                  re.M).group(1))
TRANSISTOR_ACCESS_NS = 500
CLOCK_NS = 62.5
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class BenchError(Exception):
    pass


# netlist text


def decoder_line(supply, hold):
    """The row decoder instance with all 48 row lines, on the given supply, with the wire estimate of the
    macro rig on its predecode lines and enables."""
    lines = " ".join(f"{name}{row}" for name in ("rwl", "wwl", "flt") for row in range(16))
    wires = [f"cwire_{side}{index} xdecoder.{side}{index} 0 8f" for side in ("pl", "ph") for index in range(4)]
    wires += [f"cwire_{enable} {enable} 0 8f" for enable in ("rwl_en", "wwl_en", "float_en")]
    return "\n".join([f"xdecoder a0 a1 a2 a3 rwl_en wwl_en float_en {hold} {lines} {supply} 0 row_decoder", *wires])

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


def net_capacitances(text, subckt="sram_array"):
    """Net name to the sum of the extracted capacitors with one terminal on it, in farads."""
    body = subckts(text).get(subckt)
    if body is None:
        raise BenchError(f"the netlist holds no subcircuit {subckt}")
    totals = {}
    for line in body.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("c") or words[1] == words[2]:
            continue
        value = spice_number(words[3])
        for net in words[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    return totals


def net_capacitance(text, net, subckt="sram_array"):
    """Sum of the extracted capacitors with one terminal on net, in farads."""
    total = net_capacitances(text, subckt).get(net)
    if total is None:
        raise BenchError(f"no extracted capacitor on {net} in {subckt}")
    return total


def wire_beyond_cells(array_caps, cell_caps, net, port, cells=16):
    """Extracted capacitance of an array line less the part that its cells carry in their own extraction.

    The drawn cell is extracted alone with the wire inside it, so a deck built from that cell
    adds only the rest. A few per cent over the array figure is rounding of the coupling caps.
    """
    if net not in array_caps:
        raise BenchError(f"no extracted capacitor on {net} in the array")
    if port not in cell_caps:
        raise BenchError(f"no extracted capacitor on {port} in the cell")
    total = array_caps[net]
    beyond = total - cells * cell_caps[port]
    if beyond < -0.1 * total:
        raise BenchError(f"{cells} cells carry {cells * cell_caps[port] * 1e15:.2f} fF of {net}, "
                         f"more than the array's {total * 1e15:.2f} fF")
    return max(beyond, 0.0)


def access_junction(text, gate="wwl", line="wbl", subckt="bitcell10t"):
    """Model, width, length, and the area and perimeter of the bit line junction of the cell's write access device."""
    body = subckts(text).get(subckt)
    if body is None:
        raise BenchError(f"the netlist holds no subcircuit {subckt}")
    for text_line in body.splitlines():
        words = text_line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[2] != gate:
            continue
        if line not in (words[1], words[3]):
            continue
        values = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            values[key.lower()] = spice_number(value)
        side = "d" if words[1] == line else "s"
        try:
            return words[5], values["w"], values["l"], values[f"a{side}"], values[f"p{side}"]
        except KeyError as missing:
            raise BenchError(f"{subckt}: {words[0]} has no {missing.args[0]}") from None
    raise BenchError(f"{subckt}: no device between {line} and the cell with its gate on {gate}")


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
        "xcolumn rbl0 0 vdd vdd 0 0 dout vdd 0 read_column",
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
        "xcolumn rbl 0 0 vdd 0 0 dout vdd 0 read_column",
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


def pulse(name, edges, vddh, high=False):
    """1.8 V tile flop output through a kit buffer, toggling at each time in edges (ns)."""
    level = vddh if high else 0.0
    points = [f"0 {level}"]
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
        decoder_line("vdd", "hold"),
    ]
    # two columns under test, a lone zero and a lone one in row 0, and 14 more for the enable loads
    for column in ("zero", "one"):
        lines.append(f"xread_{column} rbl_{column} 0 0 precharge_b latch_en hold dout_{column} vdd 0 read_column")
        lines.append(f"cdout_{column} dout_{column} 0 20f")
        lines.append(f"cwire_{column} rbl_{column} 0 {rbl_wire:.4g}")
        for row in range(16):
            word_line = f"rwl{row}" if row < 2 else "0"
            lines.append(f"x{column}_{row} 0 0 wwl{row} {word_line} rbl_{column} vdd vdd 0 bitcell10t")
    for column in range(14):
        lines.append(f"xread_{column} rbl_{column} 0 0 precharge_b latch_en hold dout_{column} vdd 0 read_column")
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


# Write of row 7 as the sequencer runs it, in ns. WRITE_PHASES follows the sequencer's phase table
# (float_en and wwl_en, rise and fall after the P0 edge) and must change with it.
WRITE_PHASES = {"float_en": (31.25, 156.25), "wwl_en": (62.5, 250.0)}
WRITE_ROW = 7
WRITE_STORED = 0xaaaa
WRITE_WORDS = [0xaaab, 0xaaaa, 0x5555, 0xaaaa]
WRITE_START_NS = 100
WRITE_PERIOD_NS = 300


def write_p0(access):
    return WRITE_START_NS + access * WRITE_PERIOD_NS


def write_deck(header, netlist, supply, vddh, wires, access, name="write"):
    """One row of 16 cells with its header, write drivers, decoder and level-downs: bit 0 alone, then every bit.

    wires holds the extracted line capacitance beyond the cells (wbl0..15, wblb0..15, wwl, vvdd, flt). The other
    15 cells of each column are one access device of 15 times the width, off, for their junctions.
    """
    model, width, length, area, perimeter = access
    row = WRITE_ROW
    address = [(row >> bit) & 1 for bit in range(4)]
    lines = deck_head("write of one row through the row float", header, netlist) + [
        f"vsupply supply 0 {supply}",
        "rsupply supply vdd 10",
        f"vhigh vddh 0 {vddh}",
        "vlow low_src 0 0",
        "xbuf_low low_src 0 0 vddh vddh low_h sky130_fd_sc_hd__buf_2",
        f"vhigh_src high_src 0 {vddh}",
        "xbuf_high high_src 0 0 vddh vddh high_h sky130_fd_sc_hd__buf_2",
        "xld_sleep low_h sleep vdd 0 level_down",
        "xheader sleep vddp vdd 0 periphery_header",
    ]
    for enable in ("float_en", "wwl_en"):
        rise, fall = WRITE_PHASES[enable]
        edges = []
        for index in range(len(WRITE_WORDS)):
            edges += [write_p0(index) + rise, write_p0(index) + fall]
        lines += pulse(enable, edges, vddh)
    for bit in range(16):
        level = (WRITE_STORED >> bit) & 1
        edges = []
        for index, word in enumerate(WRITE_WORDS):
            if (word >> bit) & 1 != level:
                edges.append(write_p0(index))
                level = 1 - level
        lines += pulse(f"din{bit}", edges, vddh, high=bool((WRITE_STORED >> bit) & 1))
        lines.append(f"xld_din{bit} din{bit}_h d{bit} vddp 0 level_down")
        lines.append(f"xwrite_{bit} d{bit} wbl{bit} wblb{bit} 0 vddp 0 write_driver")
    lines += [f"xld_addr{bit} {'high_h' if address[bit] else 'low_h'} a{bit} vddp 0 level_down" for bit in range(4)]
    lines += [
        "xld_rwl_en low_h rwl_en vddp 0 level_down_x4",
        "xld_wwl_en wwl_en_h wwl_en vddp 0 level_down_x4",
        "xld_float_en float_en_h float_en vddp 0 level_down_x4",
        decoder_line("vddp", "0"),
        f"xrow_header flt{row} vvdd vdd row_header",
        "rrbl rbl vdd 100k",
    ]
    for bit in range(16):
        lines.append(f"xcell_{bit} wbl{bit} wblb{bit} wwl{row} rwl{row} rbl vvdd vdd 0 bitcell10t")
    lines += [
        f"cwire_wwl wwl{row} 0 {wires['wwl']:.4g}",
        f"cwire_vvdd vvdd 0 {wires['vvdd']:.4g}",
        f"cwire_flt flt{row} 0 {wires['flt']:.4g}",
    ]
    for bit in range(16):
        for line in (f"wbl{bit}", f"wblb{bit}"):
            lines.append(f"cwire_{line} {line} 0 {wires[line]:.4g}")
            lines.append(f"xothers_{line} {line} 0 0 0 {model} w={15 * width:.4g} l={length:.4g} "
                         f"ad={15 * area:.4g} as={15 * area:.4g} pd={15 * perimeter:.4g} ps={15 * perimeter:.4g}")
    for bit in range(16):
        q = supply if (WRITE_STORED >> bit) & 1 else 0
        lines.append(f".ic v(xcell_{bit}.q)={q} v(xcell_{bit}.qb)={supply - q}")
    nodes = ["v(wwl_en_h)", "v(float_en_h)", "v(vdd)", "v(vvdd)"]
    nodes += [f"v(xcell_{bit}.q)" for bit in range(16)] + [f"v(xcell_{bit}.qb)" for bit in range(16)]
    lines += [
        ".options klu",
        *CONTROL_HEAD,
        "save " + " ".join(nodes),
        f"tran 0.5n {write_p0(len(WRITE_WORDS))}n 0 2n",
        f"wrdata {name}.txt " + " ".join(nodes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# The model keeps its data down to the supply at which one nominal cell has 40 mV of hold SNM left, the bar that
# the specification sets for the worst mismatch sample at 0.4 V, so that the worst of 256 cells still holds there.
HOLD_MARGIN = 0.040
RETENTION_STEP = 0.025
RETENTION_LOWEST = 0.05
WRITE_FLOOR_STEP = 0.025


def retention_supplies(supply):
    count = int(round((supply - RETENTION_LOWEST) / RETENTION_STEP))
    return [round(supply - k * RETENTION_STEP, 6) for k in range(count + 1)]


def retention_deck(header, netlist, supplies):
    """Butterfly of one cell with its lines clamped as in sleep, at each supply in turn."""
    lines = deck_head("hold butterfly of one cell against the supply", header, netlist) + [
        f"vsupply supply 0 {supplies[0]}",
        "rsupply supply vdd 10",
        "rwbl wbl 0 10k",
        "rwblb wblb 0 10k",
        "rwwl wwl 0 10k",
        "rrwl rwl 0 10k",
        "rrbl rbl vdd 10k",
        "xcell wbl wblb wwl rwl rbl vdd vdd 0 bitcell10t",
        # each storage node is forced in turn through a resistor switched between 1 ohm and open
        "vforce_q force_q 0 0",
        "rforce_q force_q xcell.q 1e15",
        "vforce_qb force_qb 0 0",
        "rforce_qb force_qb xcell.qb 1e15",
        *CONTROL_HEAD,
    ]
    for index, level in enumerate(supplies):
        step = level / 100
        lines += [
            f"alter vsupply dc = {level}",
            "alter rforce_q = 1",
            f"dc vforce_q 0 {level} {step:.6g}",
            f"wrdata butterfly_q_{index}.txt v(xcell.qb)",
            "alter rforce_q = 1e15",
            "alter rforce_qb = 1",
            f"dc vforce_qb 0 {level} {step:.6g}",
            f"wrdata butterfly_qb_{index}.txt v(xcell.q)",
            "alter rforce_qb = 1e15",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def transistor_stop_ns(ops):
    stop = TRANSISTOR_SETTLE_NS + DRIVER_DELAY_NS
    for line in pathlib.Path(ops).read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] in ("read", "write"):
            stop += TRANSISTOR_ACCESS_NS
        elif words[0] == "idle" and len(words) == 2 and words[1].isdigit():
            stop += int(words[1]) * CLOCK_NS
        else:
            raise BenchError(f"{ops}: the model's read case takes reads, writes and idle cycles, not {line.strip()}")
    return stop


def transistor_deck(header, netlist, extra):
    """The operations of tests/cases/model_read.ops through the sequencer, as the whole-macro benches run them."""
    rig = (ROOT / "benches/macro_rig.inc").read_text()
    macro = (ROOT / "circuits/sram16x16.sp").read_text()
    lines = deck_head("transistor read, whole macro on the extracted array", header, netlist) + [
        extra, macro, rig,
        f'.model driver d_cosim simulation="ivlng" sim_args=["{COSIM}"] delay={{driver_delay}}',
        "vsupply supply 0 {vdd}",
        "rsupply supply vdd 10",
        ".options klu bypass=1",
        *CONTROL_HEAD,
        "save vdd rst_n strobe done unknown " + " ".join(f"dout{k} expected{k}" for k in range(16)),
        # A 2 ns step limit: with the tile clock made in the digital domain nothing else bounds the step, and
        # the 5 ns of the print step alone read the compared access 4.8 ns early (81.0 against 85.8 ns at 1 ns).
        f"tran 5n {transistor_stop_ns(OPS)}n 0 2n uic",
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


def with_extra(deck, netlist, extra):
    """Kit buffer, level-downs and decoder levels that the sign-off netlist does not hold, after it."""
    return deck.replace(f".include {netlist}", f".include {netlist}\n{extra}", 1)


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


def write_windows(table, stored, words, vddh):
    """Flip, restore and window checks of each write in the write deck's table.

    The flip is timed from wwl_en to the last falling storage node of a flipping bit within 10% of ground,
    and the restore from float_en falling to the whole row settled within 10% of its rails with the row
    supply back above 90% of vdd. A write is in its window when the row flips before float_en falls and
    settles before wwl_en falls, which is what the model asks of it.
    """
    if table.ndim != 2 or table.shape[1] != 37:
        raise BenchError("the write table needs 37 columns")
    time, wwl_en, float_en, vdd, vvdd = table[:, :5].T
    q, qb = table[:, 5:21], table[:, 21:37]
    half = vddh / 2
    results = []
    old = stored
    for index, new in enumerate(words):
        start = write_p0(index) * 1e-9
        end = write_p0(index + 1) * 1e-9 if index + 1 < len(words) else time[-1]
        wwl_rise = crossing(time, wwl_en, half, True, after=start)
        wwl_fall = crossing(time, wwl_en, half, False, after=wwl_rise)
        float_fall = crossing(time, float_en, half, False, after=start)
        if wwl_fall > end or float_fall > end:
            raise BenchError(f"write {index}: the enables do not fall within the access")
        supply = float(np.interp(end, time, vdd))
        band = 0.1 * supply
        correct = True
        flipped = wwl_rise
        settled = reads.settle_time(time, vvdd, supply, band, start, end)
        for bit in range(16):
            value = (new >> bit) & 1
            q_rail, qb_rail = (supply, 0.0) if value else (0.0, supply)
            for node, rail in ((q[:, bit], q_rail), (qb[:, bit], qb_rail)):
                if abs(np.interp(end, time, node) - rail) > band:
                    correct = False
                settled = max(settled, reads.settle_time(time, node, rail, band, start, end))
            if value != (old >> bit) & 1:
                falling = qb[:, bit] if value else q[:, bit]
                flipped = max(flipped, reads.settle_time(time, falling, 0.0, band, start, end))
        results.append({
            "flip": flipped - wwl_rise,
            "restore": max(settled - float_fall, 0.0),
            "correct": correct,
            "in_window": correct and flipped <= float_fall and settled <= wwl_fall,
        })
        old = new
    return results


def write_results(directory, vddh, name="write"):
    return write_windows(read_table(directory / f"{name}.txt", 37), WRITE_STORED, WRITE_WORDS, vddh)


def write_figures(results):
    for index, result in enumerate(results):
        if not result["in_window"]:
            raise BenchError(f"write {index} of the write deck does not complete within its enables")
    return {
        "t_flip_ns": max(result["flip"] for result in results) * 1e9,
        "t_restore_ns": max(result["restore"] for result in results) * 1e9,
    }


def retention_floor(supplies, margins, needed):
    """Highest supply at which the hold margin falls to needed, interpolated between the supplies around it."""
    order = np.argsort(supplies)[::-1]
    supplies = np.asarray(supplies, dtype=float)[order]
    margins = np.asarray(margins, dtype=float)[order]
    if margins[0] <= needed:
        raise BenchError(f"hold margin {margins[0] * 1e3:.1f} mV at {supplies[0]:.3f} V, "
                         f"below the {needed * 1e3:.0f} mV needed")
    short = np.flatnonzero(margins <= needed)
    if len(short) == 0:
        raise BenchError(f"hold margin still above {needed * 1e3:.0f} mV at {supplies[-1]:.3f} V, "
                         "the lowest supply swept")
    k = short[0]
    share = (margins[k - 1] - needed) / (margins[k - 1] - margins[k])
    return supplies[k - 1] - share * (supplies[k - 1] - supplies[k])


def write_floor(writes_in_window, supply, lowest, step):
    """Lowest supply, stepping down from the corner's, above the first at which a write misses its window."""
    passing = supply
    count = 1
    while round(supply - count * step, 6) >= lowest:
        level = round(supply - count * step, 6)
        if not writes_in_window(level):
            break
        passing = level
        count += 1
    return passing


def retention_figures(directory, supplies):
    margins = []
    for index in range(len(supplies)):
        try:
            forward = snm.read_curve(directory / f"butterfly_q_{index}.txt")
            backward = snm.read_curve(directory / f"butterfly_qb_{index}.txt")
            margins.append(min(snm.lobe_squares(forward, backward)))
        except ValueError as error:
            raise BenchError(str(error)) from None
    return {"retention_min_v": retention_floor(supplies, margins, HOLD_MARGIN)}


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
        "FlipNs": figures["t_flip_ns"],
        "RestoreNs": figures["t_restore_ns"],
        "RetentionMinV": figures["retention_min_v"],
        "OperateMinV": figures["operate_min_v"],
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
    return result[-1].access * 1e9


def line_wires(netlist_text):
    """Extracted wire beyond the cells: rbl0 and rwl0 for the path deck, row 7 and every bit line for the write."""
    array = net_capacitances(netlist_text)
    cell = net_capacitances(netlist_text, "bitcell10t")
    row = WRITE_ROW
    if f"flt{row}" not in array:
        raise BenchError(f"no extracted capacitor on flt{row} in the array")
    wires = {
        "rbl": wire_beyond_cells(array, cell, "rbl0", "rbl"),
        "rwl": wire_beyond_cells(array, cell, "rwl0", "rwl"),
        "wwl": wire_beyond_cells(array, cell, f"wwl{row}", "wwl"),
        "vvdd": wire_beyond_cells(array, cell, f"vvdd{row}", "vvdd"),
        "flt": array[f"flt{row}"],
    }
    # the write deck holds one cell on each bit line
    for bit in range(16):
        for line in ("wbl", "wblb"):
            wires[f"{line}{bit}"] = wire_beyond_cells(array, cell, f"{line}{bit}", line, cells=1)
    return wires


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
        extra = buffer + "".join(missing_subckts(ROOT / f"circuits/{name}.sp", defined)
                                 for name in ("level_down", "rowdec_predecode", "rowdec_row", "row_decoder"))

        # The transistor read runs while the block decks follow one another, so two cores at most.
        macro = start_spice(directory, "transistor_read", transistor_deck(header, netlist, extra))
        try:
            wires = line_wires(netlist_text)
            figures = {"c_rbl_wire_ff": wires["rbl"] * 1e15, "c_rwl_wire_ff": wires["rwl"] * 1e15}

            # read
            spice(directory, "rbl", rbl_deck(header, netlist, supply), 300)
            spice(directory, "cell", cell_deck(header, netlist, supply), 120)
            figures.update(rbl_figures(directory, supply))
            path = path_deck(header, netlist, supply, vddh, wires["rbl"], wires["rwl"])
            spice(directory, "path", with_extra(path, netlist, extra), 300)
            figures.update(path_figures(directory, supply, vddh, figures["v_trip"]))

            # periphery supply
            spice(directory, "header", with_extra(header_deck(header, netlist, supply, vddh), netlist, extra), 120)
            figures.update(header_figures(directory, supply, vddh))

            # retention
            supplies = retention_supplies(supply)
            spice(directory, "retention", retention_deck(header, netlist, supplies), 120)
            figures.update(retention_figures(directory, supplies))

            # write, then the lowest supply at which it still fits the sequencer's enables
            access = access_junction(netlist_text)

            def write_at(level, name):
                deck = write_deck(header, netlist, level, vddh, wires, access, name)
                spice(directory, name, with_extra(deck, netlist, extra), 300)
                return write_results(directory, vddh, name)

            figures.update(write_figures(write_at(supply, "write")))
            figures["operate_min_v"] = write_floor(
                lambda level: all(result["in_window"]
                                  for result in write_at(level, f"write_{level * 1000:.0f}mv")),
                supply, figures["retention_min_v"], WRITE_FLOOR_STEP)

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
