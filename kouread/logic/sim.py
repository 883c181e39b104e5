"""Controller and DRAM around read_logic in cocotb, on the link model."""

from collections import deque

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from ..model.link import BURST_CYCLES, Codes
from .harness import (
    CLK_PS, GATE_REQ_CYCLES, READ_SPACING, REGISTERS, Dram, HarnessError, Read, Trial, burst_matches, per_dq,
    pick_read, status_fields, unpack_codes, word_events,
)

# Reads are fixed this many edges ahead, so that every burst a gate can reach is known when
# its gate_req rises and the model is called
LOOKAHEAD = 5


class Request:
    def __init__(self, kind, address, data=0):
        self.kind = kind
        self.address = address
        self.data = data
        self.value = None
        self.done = Event()


class Harness:
    """Clock, controller, DRAM and lane model around the logic."""

    def __init__(self, dut, link, read_delay_ps, dram=None, idle="quiet", poll=8, log=None):
        if not 0 < poll <= 64:
            raise HarnessError(f"STATUS must be polled at least every 64 cycles, got {poll}")
        self.dut = dut
        self.link = link
        self.read_delay_ps = float(read_delay_ps)
        self.dram = dram or Dram()
        self.idle = idle
        self.poll = poll
        self.log = log or dut._log.info

        self.cycle = 0
        self.reading = False
        self.reads_left = None
        self.next_read = 0
        self.plan = {}
        self.reads = []
        self.special = {}
        self.requests = deque()
        self.waiters = []

        self.gate_high = False
        self.gate_expected_fall = None
        self.gate_codes = None
        self.phy_rst_high = False
        self.phy_rst_spans = []
        self.valid = []
        self.trials = []
        self.step = 0
        self.step_started = 0
        self.status_value = None
        self.status_log = []
        self.settle = 10
        self.gate_code = 0
        self.gate_code_changed = 0
        self.trial_start = None
        self.trial_read = None
        self.errors = []
        self.burst_sizes = {}
        self.code_changes = 0
        self.on_status = None
        self.fixed = {}
        self.word_source = None

    # Clock and reset

    async def start(self):
        dut = self.dut
        for name in ("wstb", "fw", "rd_cmd", "reg_wr", "reg_rd"):
            getattr(dut, name).value = 0
        dut.q.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.rst_n.value = 0
        Clock(dut.clk, CLK_PS, unit="ps").start()
        cocotb.start_soon(self.engine())
        await self.cycles(4)
        dut.rst_n.value = 1
        self.reset_release = self.cycle
        await self.cycles(40)

    def now(self):
        return get_sim_time(unit="ps")

    async def cycles(self, count):
        done = Event()
        self.waiters.append((self.cycle + count, done))
        await done.wait()

    # Register port

    async def write(self, name, data):
        if name == "TRIAL":
            self.settle = data & 0xFF
        request = Request("write", REGISTERS[name], data)
        self.requests.append(request)
        await request.done.wait()

    async def read(self, name):
        request = Request("read", REGISTERS[name])
        self.requests.append(request)
        await request.done.wait()
        return request.value

    # Cycle engine: drive on the falling edge, sample after the rising edge

    async def engine(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk)
            self._wake()
            upcoming = self.cycle + 1
            self._plan_reads(upcoming + LOOKAHEAD)
            dut.rd_cmd.value = int(upcoming in self.plan)

            # Read STATUS in every cycle the register port is not asked for
            request = self.requests[0] if self.requests else None
            watching = request is None
            reading = watching or request.kind == "read"
            dut.reg_wr.value = int(not reading)
            dut.reg_rd.value = int(reading)
            dut.reg_addr.value = REGISTERS["STATUS"] if watching else request.address
            if request is not None:
                dut.reg_wdata.value = request.data
            if reading:
                await ReadOnly()
                value = int(dut.reg_rdata.value)
                if watching:
                    self._status(value)
                else:
                    request.value = value

            await RisingEdge(dut.clk)
            await ReadOnly()
            self.cycle = upcoming
            now = self.now()
            if now != self.cycle * CLK_PS:
                raise HarnessError(f"clk edge {self.cycle} at {now} ps, not on the 2 ns grid")
            if request is not None:
                self.requests.popleft()
                request.done.set()
            try:
                self._sample(now)
            except Exception as error:
                self.errors.append(f"cycle {self.cycle}: {error}")
                raise

    def _status(self, value):
        """Follow STATUS: log its changes, switch the DRAM's pattern, and call the case's hook."""
        if value == self.status_value:
            return
        self.status_value = value
        status = status_fields(value)
        self.status_log.append((self.cycle, status))
        if status["step"] != self.step:
            self.step_started = self.cycle
        self.step = status["step"]
        if status["pattern"] and self.dram.mode == "character":
            self.log(f"cycle {self.cycle}: STATUS asks for PRBS7, the DRAM switches")
            self.dram.mode = "prbs"
        if self.on_status:
            self.on_status(status)

    def _wake(self):
        """Resume the flows waiting for this cycle, in the falling-edge phase where they may drive."""
        if self.waiters:
            due = [item for item in self.waiters if item[0] <= self.cycle]
            self.waiters = [item for item in self.waiters if item[0] > self.cycle]
            for _, event in due:
                event.set()

    def _plan_reads(self, edge):
        """Fix the read at this edge if the controller reads now; the DRAM's bits are chosen here."""
        if edge in self.fixed and edge not in self.plan:
            self.dram.mode = self.fixed[edge]
            self._add_read(edge)
            return
        if not self.reading or edge < self.next_read or edge in self.plan:
            return
        if self.reads_left is not None:
            if self.reads_left <= 0:
                self.reading = False
                return
            self.reads_left -= 1
        self._add_read(edge)

    def _add_read(self, edge):
        index = len(self.reads)
        special = self.special.get(index, {})
        cycles = special.get("strobe_cycles", BURST_CYCLES)
        edge_ps = edge * CLK_PS
        read = Read(index=index, edge_ps=edge_ps, preamble_ps=edge_ps + self.read_delay_ps,
                    bits=special.get("bits", self.dram.burst(index, cycles)), strobe_cycles=cycles,
                    mode=self.dram.mode, idle=special.get("idle", self.idle))
        self.reads.append(read)
        self.plan[edge] = read
        self.next_read = edge + READ_SPACING

    def plan_horizon_ps(self):
        """Latest rd_cmd edge that is already fixed, or no limit when the controller has stopped."""
        if not self.reading:
            return np.inf
        return (self.cycle + LOOKAHEAD) * CLK_PS

    # Sampling

    def _sample(self, now):
        dut = self.dut
        gate_req = int(dut.gate_req.value)
        phy_rst = int(dut.phy_rst.value)
        gate_code = int(dut.gate_code.value)
        if gate_code != self.gate_code:
            self.gate_code = gate_code
            self.gate_code_changed = self.cycle

        # Track phy_rst, which also clears the model's gate and divider
        if phy_rst and not self.phy_rst_high:
            self.phy_rst_spans.append([self.cycle, None])
            self.link.reset()
        if not phy_rst and self.phy_rst_high:
            self.phy_rst_spans[-1][1] = self.cycle
        self.phy_rst_high = bool(phy_rst)

        if gate_req and not self.gate_high:
            self._gate_rise(now)
        elif not gate_req and self.gate_high:
            if now != self.gate_expected_fall:
                raise HarnessError(f"gate_req fell at {now} ps, {(now - self.trials[-1].rise_ps) / CLK_PS:.0f} "
                                   f"cycles after it rose, not {GATE_REQ_CYCLES}")
            codes = self._codes()
            if codes != self.gate_codes:
                self.code_changes += 1
        elif gate_req and self.gate_high and now > self.gate_expected_fall:
            raise HarnessError(f"gate_req still high at {now} ps, past its two cycles")
        self.gate_high = bool(gate_req)

        if int(dut.rd_valid.value):
            self.valid.append((self.cycle, int(dut.rd_data.value)))

    def _codes(self):
        dut = self.dut
        return unpack_codes(dut.strobe_code.value, dut.gate_code.value, dut.vref_code.value, dut.deskew_code.value)

    def _gate_rise(self, now):
        """Call the model for the burst this gate can reach, and schedule its words."""
        link = self.link
        codes = self._codes()
        self.gate_codes = codes
        fall = now + GATE_REQ_CYCLES * CLK_PS
        self.gate_expected_fall = fall
        delay = link.gate_delay_ps(codes["gate"])
        arm = now + delay + link.params.gate.arm_ps
        clear = fall + delay + link.params.gate.clear_ps
        if clear - self.read_delay_ps > self.plan_horizon_ps():
            raise HarnessError(f"the gate at {now} ps reaches reads not yet fixed; raise LOOKAHEAD")
        read = pick_read(self.reads[-8:], arm, clear, link.gate_lag_ps)

        phy_rst = None
        if self.phy_rst_high:
            phy_rst = (self.phy_rst_spans[-1][0] * CLK_PS, np.inf)
        model_codes = Codes(strobe=codes["strobe"], gate=codes["gate"], vref=codes["vref"], deskew=codes["deskew"])
        burst = link.read(model_codes, now, fall, read.preamble_ps, read.bits,
                          aggressor_bits=np.roll(read.bits, -1, axis=0), idle=read.idle,
                          strobe_cycles=read.strobe_cycles, phy_rst=phy_rst if phy_rst else False)
        words = burst.words if self.word_source is None else self.word_source(read, burst)
        events = word_events(words, now)
        if events:
            cocotb.start_soon(self._drive(events))
        self.burst_sizes[len(burst.words)] = self.burst_sizes.get(len(burst.words), 0) + 1

        trial = Trial(rise_ps=now, fall_ps=fall, step=self.step, codes=codes, read=read.index,
                      words=len(burst.words), match=burst_matches(burst.words, read.bits),
                      coarse=self._coarse(now), burst_cycles=int(round((now - read.edge_ps) / CLK_PS)),
                      open_ps=burst.open_ps,
                      preamble_gate_ps=read.preamble_ps + link.gate_lag_ps,
                      first_edge_gate_ps=read.data_ps + link.gate_lag_ps)
        trial.extra["words"] = burst.words
        trial.extra["driven"] = words
        self.trials.append(trial)

    def _coarse(self, now):
        """Coarse cycle of a gate training trial as the ports show it: gate_req rise less the rd_cmd
        edge of the read the trial took. A trial starts when gate_code changes (or the step starts)
        and takes the first read whose rd_cmd is sampled TRIAL.settle + 2 edges later, then the
        reads after it. None outside gate training."""
        if self.step != 3:
            self.trial_start = None
            return None
        start = max(self.gate_code_changed, self.step_started + 1)
        if start != self.trial_start:
            self.trial_start = start
            first = start + self.settle + 2
            taken = [read for read in self.reads if read.edge_ps >= first * CLK_PS]
        else:
            taken = [read for read in self.reads if read.index == self.trial_read + 1]
        if not taken:
            raise HarnessError(f"no read for the gate_req at {now} ps")
        self.trial_read = taken[0].index
        return int(round((now - taken[0].edge_ps) / CLK_PS))

    async def _drive(self, events):
        dut = self.dut
        for moment, name, value in events:
            wait = moment - self.now()
            if wait < 0:
                self.errors.append(f"{name} due at {moment} ps was driven late")
                raise HarnessError(f"{name} due at {moment} ps, now {self.now()} ps")
            if wait > 0:
                await Timer(wait, unit="ps")
            getattr(dut, name).value = value

    # Controller flows

    async def train(self, limit_cycles=200000):
        """Start training, read every 3 cycles while busy, and return the STATUS fields at the end."""
        self.dram.mode = "character"
        await self.write("CTRL", 1)
        start = self.cycle
        self.reading = True
        self.reads_left = None
        while True:
            await self.cycles(self.poll)
            status = status_fields(self.status_value)
            if not status["busy"] and (status["done"] or status["fail"]):
                break
            if self.cycle - start > limit_cycles:
                raise HarnessError(f"training still busy after {limit_cycles} cycles, step {status['step']}")
        self.reading = False
        await self.cycles(LOOKAHEAD + 40)
        self.log(f"training ended at cycle {self.cycle} after {len(self.reads)} reads: "
                 f"step {status['step']}, cause {status['cause']}")
        return status

    def step_spans(self, start_cycle=0):
        """Clk edge at which each step began and the one at which the next began, from the STATUS log."""
        spans = []
        for cycle, status in self.status_log:
            if cycle < start_cycle:
                continue
            if spans and spans[-1]["step"] == status["step"]:
                continue
            if spans:
                spans[-1]["end"] = cycle
            spans.append({"step": status["step"], "start": cycle, "end": None})
        return spans

    async def codes(self):
        """Trained codes from the registers."""
        vref = per_dq(await self.read("VREF_A"), 6) + per_dq(await self.read("VREF_B"), 6)
        deskew = per_dq(await self.read("DESKEW_A"), 5) + per_dq(await self.read("DESKEW_B"), 5)
        rotation = per_dq(await self.read("ROTATION"), 3, 8, 4)
        strobe = await self.read("STROBE")
        gate = await self.read("GATE")
        return {"strobe": strobe & 0x7F, "window": (strobe >> 8) & 0xFF, "offset": (strobe >> 16) & 0x7F,
                "gate_code": gate & 15,
                "coarse": (gate >> 4) & 15, "period": (gate >> 8) & 15, "backoff": (gate >> 12) & 15,
                "vref": vref, "deskew": deskew, "rotation": rotation,
                "errors": await self.read("ERRORS"), "drops": await self.read("DROPS")}

    async def issue_at(self, cycles, mode="prbs"):
        """Issue reads at the given edges after now (each at least 3 apart, the first beyond the reads
        already fixed); return the reads and the rd_data words that arrived for them."""
        if self.reading:
            raise HarnessError("reads are already running")
        base = self.cycle + LOOKAHEAD + 2
        edges = [base + int(cycle) for cycle in cycles]
        if any(cycle < 0 for cycle in cycles) or any(b - a < READ_SPACING for a, b in zip(edges, edges[1:])):
            raise HarnessError(f"read cycles must be 0 or more and at least {READ_SPACING} apart: {list(cycles)}")
        first_read = len(self.reads)
        first_valid = len(self.valid)
        for edge in edges:
            self.fixed[edge] = mode
        await self.cycles(edges[-1] - self.cycle + 3 * READ_SPACING + 20)
        reads = self.reads[first_read:]
        if [read.edge_ps for read in reads] != [edge * CLK_PS for edge in edges]:
            raise HarnessError("the reads went out at other edges than asked")
        return base, reads, [value for _, value in self.valid[first_valid:]]

    async def issue(self, count, mode="prbs", special=None, idle=None):
        """Issue count reads every 3 cycles with the DRAM in mode; return the reads and the rd_data
        words that arrived for them."""
        if self.reading:
            raise HarnessError("reads are already running")
        self.dram.mode = mode
        first_read = len(self.reads)
        first_valid = len(self.valid)
        for offset, settings in (special or {}).items():
            self.special[first_read + offset] = settings
        if idle is not None:
            self.idle = idle
        self.reads_left = count
        self.reading = True
        while self.reading:
            await self.cycles(READ_SPACING)
        await self.cycles(LOOKAHEAD + 3 * READ_SPACING + 20)
        reads = self.reads[first_read:]
        return reads, [value for _, value in self.valid[first_valid:]]
