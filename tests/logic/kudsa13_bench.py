"""kudsa13 controller bench around the model"""

import math
import os
import random
from dataclasses import dataclass, field
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

SEED = 13
WORDS = 64
FAST_NS, LP_NS = 10.0, 40.0
BIAS_SETTLE_NS = 100.0
Q_START = 0b0000
INPUT_DELAY_NS = 1.0
CHANGE_DELAY_NS = 0.01
SHOWN_FAILURES = 20


@dataclass
class Cycle:
    ce: int = 0
    we: int = 0
    address: int = 0
    data: int = 0
    rst_n: int = 1
    period: float = FAST_NS
    at_fall: dict = field(default_factory=dict)
    stop_ns: float = 0.0
    phase: str = ""


class Plan:
    """The whole sequence, built before the run so that its length is known."""

    def __init__(self):
        self.cycles = []
        self.period = FAST_NS
        self.random = random.Random(SEED)

    def add(self, phase, **pins):
        self.cycles.append(Cycle(period=self.period, phase=phase, **pins))

    def write(self, phase, address, data):
        self.add(phase, ce=1, we=1, address=address, data=data)

    def read(self, phase, address):
        self.add(phase, ce=1, we=0, address=address)

    def idle(self, phase, count=1, **pins):
        # Drive the other command pins at random, since CE low must ignore them
        for _ in range(count):
            self.add(phase, ce=0, we=self.random.randint(0, 1), address=self.random.randrange(WORDS),
                     data=self.random.randrange(16), **pins)

    def settle(self, phase):
        # Idle until a rising edge a bias settling time after the change at the last falling edge
        half = self.period / 2
        self.idle(phase, math.ceil((BIAS_SETTLE_NS + CHANGE_DELAY_NS - half) / self.period))

    def change(self, phase, pin, value):
        # A read, then the change at the earliest falling edge after it, that
        # of the next cycle. Only standby entry leaves the bias nothing to settle.
        self.read(phase, self.random.randrange(WORDS))
        self.idle(phase, at_fall={pin: value})
        if not (pin == "STBY" and value):
            self.settle(phase)

    def march_c_minus(self, phase):
        up, down = range(WORDS), range(WORDS - 1, -1, -1)
        for address in up:
            self.write(phase, address, 0x0)
        for order, then in ((up, 0xF), (up, 0x0), (down, 0xF), (down, 0x0)):
            for address in order:
                self.read(phase, address)
                self.write(phase, address, then)
        for address in down:
            self.read(phase, address)

    def back_to_back(self, phase, count):
        for _ in range(count):
            address, data = self.random.randrange(WORDS), self.random.randrange(16)
            self.write(phase, address, data)
            self.read(phase, address)
            self.write(phase, address, data ^ 0xF)
            self.read(phase, address)
            self.read(phase, self.random.randrange(WORDS))

    def mixed(self, phase, count):
        for _ in range(count):
            pick = self.random.random()
            if pick < 0.4:
                self.read(phase, self.random.randrange(WORDS))
            elif pick < 0.8:
                self.write(phase, self.random.randrange(WORDS), self.random.randrange(16))
            else:
                self.idle(phase, self.random.randint(1, 3))

    def standby(self, phase):
        self.change(phase, "STBY", 1)
        # Accesses in standby, which the controller must block
        for address in (3, 17, 42, 63):
            self.read(phase, address)
            self.write(phase, address, self.random.randrange(16))
        self.idle(phase, stop_ns=200.0)
        for address in (8, 9):
            self.read(phase, address)
        self.change(phase, "STBY", 0)
        for address in (3, 17, 42, 63, 8, 9):
            self.read(phase, address)

    def reset_pulse(self, phase):
        # RST_N falls in a low phase after an access and rises in a later low phase
        self.write(phase, 21, 0x6)
        self.read(phase, 21)
        self.cycles[-1].at_fall = {"RST_N": 0}
        self.add(phase, ce=1, we=1, address=21, data=0x9, rst_n=0)
        self.add(phase, ce=1, we=0, address=22, rst_n=0)
        self.read(phase, 21)
        self.read(phase, 22)

    def speed(self, phase, value):
        self.change(phase, "SPEED", value)
        self.period = FAST_NS if value else LP_NS


def build_plan():
    plan = Plan()
    for _ in range(3):
        plan.add("reset", rst_n=0)
    plan.idle("reset", 7)

    plan.march_c_minus("fast march")
    plan.back_to_back("fast back-to-back", 16)
    plan.mixed("fast mixed", 120)
    plan.standby("standby")
    plan.mixed("fast mixed", 40)
    plan.reset_pulse("reset in sequence")
    plan.mixed("fast mixed", 40)

    plan.speed("to low-power", 0)
    plan.march_c_minus("low-power march")
    plan.back_to_back("low-power back-to-back", 8)
    plan.mixed("low-power mixed", 60)

    plan.speed("to fast", 1)
    plan.mixed("fast mixed", 40)
    return plan


class Checker:
    """Reference memory and Q, updated at each rising edge as the macro should act."""

    def __init__(self, dut):
        self.dut = dut
        self.memory = {}
        self.expected_q = Q_START
        self.stby = 0
        self.checks = 0
        self.reads = 0
        self.failures = 0

    def edge(self, cycle):
        if not cycle.rst_n or self.stby or not cycle.ce:
            return
        if cycle.we:
            self.memory[cycle.address] = cycle.data
        else:
            self.expected_q = self.memory[cycle.address]
            self.reads += 1

    def check(self, cycle, index):
        self.checks += 1
        value = self.dut.Q.value
        if value.is_resolvable and int(value) == self.expected_q:
            return
        self.failures += 1
        if self.failures <= SHOWN_FAILURES:
            cocotb.log.error(f"cycle {index} ({cycle.phase}, CE {cycle.ce} WE {cycle.we} A {cycle.address}): "
                             f"Q {value} expected {self.expected_q:04b}")


@cocotb.test()
async def controller_around_model(dut):
    plan = build_plan()
    checker = Checker(dut)
    cocotb.log.info(f"{len(plan.cycles)} cycles planned")

    for pin, value in (("CLK", 0), ("RST_N", 0), ("CE", 0), ("WE", 0), ("A", 0), ("D", 0), ("SPEED", 1), ("STBY", 0)):
        getattr(dut, pin).value = value
    await Timer(INPUT_DELAY_NS, unit="ns")

    phase = None
    for index, cycle in enumerate(plan.cycles):
        if cycle.phase != phase:
            phase = cycle.phase
            cocotb.log.info(f"cycle {index}: {phase}, {cycle.period:g} ns")

        # Inputs in the low phase, then the end of the previous cycle
        dut.CE.value = cycle.ce
        dut.WE.value = cycle.we
        dut.A.value = cycle.address
        dut.D.value = cycle.data
        dut.RST_N.value = cycle.rst_n
        await Timer(cycle.period / 2 - INPUT_DELAY_NS, unit="ns")
        if index:
            checker.check(plan.cycles[index - 1], index - 1)

        dut.CLK.value = 1
        checker.edge(cycle)
        await Timer(cycle.period / 2, unit="ns")
        dut.CLK.value = 0

        # The model checks CLK when SPEED or STBY moves, so the change trails the falling edge
        if cycle.at_fall:
            await Timer(CHANGE_DELAY_NS, unit="ns")
            for pin, value in cycle.at_fall.items():
                getattr(dut, pin).value = value
                if pin == "STBY":
                    checker.stby = value
            await Timer(INPUT_DELAY_NS - CHANGE_DELAY_NS + cycle.stop_ns, unit="ns")
        else:
            await Timer(INPUT_DELAY_NS + cycle.stop_ns, unit="ns")

    last = plan.cycles[-1]
    dut.CE.value = 0
    await Timer(last.period / 2 - INPUT_DELAY_NS, unit="ns")
    checker.check(last, len(plan.cycles) - 1)

    # Reads the model could not decide, and accesses against the usage rules
    undefined = int(dut.undefined_reads.value)
    violations = int(dut.rule_violations.value)
    failures = checker.failures + undefined + violations
    cocotb.log.info(f"{checker.checks} checks of Q ({checker.reads} reads), {checker.failures} wrong, "
                    f"{undefined} undefined reads, {violations} rule violations in the model")

    results = Path(os.environ.get("LOGIC_RESULTS", "logic_results.txt"))
    results.write_text(f"planned = {len(plan.cycles)}\nchecks = {checker.checks}\nreads = {checker.reads}\n"
                       f"failures = {failures}\n")
    assert failures == 0, f"{failures} failures"
