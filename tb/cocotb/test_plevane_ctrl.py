import json
import os

import cocotb
from cocotb.triggers import FallingEdge, Timer
from cocotb.types import LogicArray

import cases

RAMP_CYCLES = int(os.environ.get("PLEVANE_RAMP_CYCLES", "300000"))
RESULTS = os.environ.get("PLEVANE_RESULTS", "logic_results.json")

# PACKED PORTS
# Field widths, most significant first, of plevane_ctrl_bench's stimulus and response.
STIMULUS = (("rst_n", 1), ("ready", 1), ("q", 17), ("psel", 1), ("penable", 1), ("pwrite", 1), ("paddr", 5),
            ("pwdata", 16))
RESPONSE = (("prdata", 16), ("pready", 1), ("pslverr", 1), ("band", 7), ("th", 31), ("m", 4), ("j", 5),
            ("u", 5), ("nsel", 2), ("dco_en", 1), ("bias_en", 1), ("lock", 1), ("lol", 1), ("cal_fail", 1),
            ("tracking", 1), ("theta", 10), ("state", 4))
OUTPUT_PORTS = [name for name, _ in RESPONSE if name != "state"]


def pack(fields, values, unknown=()):
    """The stimulus as a bit string, with the fields named in unknown set to x."""
    bits = []
    for name, width in fields:
        if name in unknown:
            bits.append("x" * width)
        else:
            bits.append(format(values.get(name, 0), f"0{width}b"))
    return LogicArray("".join(bits))


def unpack(fields, text):
    """{field: integer or None where any bit is unknown}, from a bit string."""
    values, position = {}, 0
    for name, width in fields:
        chunk = text[position:position + width]
        position += width
        values[name] = int(chunk, 2) if set(chunk) <= {"0", "1"} else None
    return values


def unknown_names(text):
    names, position = [], 0
    for name, width in RESPONSE:
        if name != "state" and set(text[position:position + width]) - {"0", "1"}:
            names.append(name)
        position += width
    return names


class RtlHarness(cases.Harness):
    """plevane_ctrl in Icarus. The bench writes the inputs at a falling edge, and reads at the next falling
    edge the outputs registered at the rising edge between, with pslverr for the inputs still applied."""

    def __init__(self, dut, parameters, seed=cases.SEED, noise=True, drift=None):
        super().__init__(parameters, seed, noise, drift)
        self.dut = dut
        self.unknown = set()
        self.state = 0

    async def cycle(self, rst_n=1, write=None):
        values = dict(rst_n=rst_n, ready=self.ready, q=self.q)
        if write:
            values.update(psel=1, penable=1, pwrite=1, paddr=write[0] << 2, pwdata=write[1])
        self.dut.stimulus.value = pack(STIMULUS, values)
        await FallingEdge(self.dut.clk)
        text = str(self.dut.response.value)
        found = unpack(RESPONSE, text)
        missing = unknown_names(text)
        if missing:
            self.unknown.update(missing)
        found = {name: 0 if value is None else value for name, value in found.items()}
        found["theta"] -= 1024 if found["theta"] >= 512 else 0
        self.pslverr = found["pslverr"]
        self.state = found["state"]
        self.advance(cases.namespace(found))

    async def read(self, index):
        """prdata of a register, with psel high and no clock edge."""
        values = dict(rst_n=1, ready=self.ready, q=self.q, psel=1, penable=1, paddr=index << 2)
        self.dut.stimulus.value = pack(STIMULUS, values)
        await Timer(1, "ps")
        data = unpack(RESPONSE, str(self.dut.response.value))["prdata"]
        self.dut.stimulus.value = pack(STIMULUS, dict(rst_n=1, ready=self.ready, q=self.q))
        await Timer(1, "ps")
        return -1 if data is None else data


# RESET TEST
# Every output bit must be known: in reset with unknown TDC words and no clock edge, in reset with the
# clock running, out of reset, with open loop set through CTRL, in reset again with it, and out of reset
# after it. prdata follows psel and paddr without a clock, so every address is read at each point.

async def unknowns_everywhere(dut, values, unknown, names):
    count = 0
    for index in range(8):
        dut.stimulus.value = pack(STIMULUS, dict(values, psel=1, paddr=index << 2), unknown)
        await Timer(1, "ps")
        text = str(dut.response.value)
        names.update(unknown_names(text))
        count += sum(1 for bit in text[:-4] if bit not in "01")
    dut.stimulus.value = pack(STIMULUS, values, unknown)
    await Timer(1, "ps")
    return count


async def reset_test(dut, check):
    dut.clock_on.value = 0
    await Timer(1, "ns")
    points = {}

    async def point(label, values, unknown=()):
        names = set()
        points[label] = await unknowns_everywhere(dut, values, unknown, names)
        check("reset", points[label] == 0, f"{points[label]} unknown output bits {label} on {sorted(names)}")

    async def clock(cycles, values, unknown=()):
        dut.stimulus.value = pack(STIMULUS, values, unknown)
        dut.clock_on.value = 1
        for _ in range(cycles):
            await FallingEdge(dut.clk)
        dut.clock_on.value = 0

    await point("in reset, no clock", dict(rst_n=0), unknown=("q",))
    await clock(3, dict(rst_n=0), unknown=("q",))
    await point("in reset, clocked", dict(rst_n=0), unknown=("q",))
    await clock(4, dict(rst_n=1))
    await point("out of reset", dict(rst_n=1))
    await clock(1, dict(rst_n=1, psel=1, penable=1, pwrite=1, paddr=0, pwdata=0x0015))
    await point("open loop", dict(rst_n=1))
    await point("open loop, in reset again", dict(rst_n=0), unknown=("q",))
    await clock(2, dict(rst_n=0), unknown=("q",))
    await clock(3, dict(rst_n=1, ready=1))
    await point("after open loop", dict(rst_n=1, ready=1))
    return sum(points.values())


@cocotb.test()
async def plevane_ctrl_bench(dut):
    checker = cases.Checker(log=dut._log.info)
    reset_unknowns = await reset_test(dut, checker)

    results = {}
    harness = RtlHarness(dut, cases.corner_parameters("tt"))
    dut.clock_on.value = 1
    await FallingEdge(dut.clk)
    for name, case, arguments in cases.plan(cases.corner_parameters, RAMP_CYCLES):
        started = harness.total
        results[name] = await case(harness, checker, name, *arguments)
        dut._log.info(f"{name}: {results[name]}, {harness.total - started} cycles")
    if harness.unknown:
        checker("outputs", False, f"unknown bits on {sorted(harness.unknown)} in closed loop")

    figures = cases.summary(checker, results)
    figures["reset_unknowns"] = reset_unknowns
    figures["failed"] = checker.failed
    with open(RESULTS, "w") as out:
        json.dump(figures, out, indent=1)
    assert not checker.failed, f"{len(checker.failed)} failed checks"
