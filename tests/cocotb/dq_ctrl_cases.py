"""cocotb cases of the DQ slice control, with the link model as the analog side"""

import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from dqslice import logicbench
from dqslice import model as link

RESET, SUPPLY, ZQ, TRAIN, MISSION, HALT = range(6)
STATE_NAMES = ["reset", "supply", "zq", "train", "mission", "halt"]
READ_LATENCY = 8
READ_WORDS = link.STREAM_BITS // 16
COMPARATOR_DELAY_PS = 300
CONTROL, STATUS, CODES, VREF_0, VREF_1, CYCLES, TRIM = 0x00, 0x14, 0x18, 0x1C, 0x20, 0x2C, 0x30
BOOST = 0x34
TRACK, INTERVAL, WINDOW = 0x40, 0x44, 0x48
BOOST_DEFAULT = 2
SLIP_FOUND = 16
FLAGS = {"supply_timeout": 8, "zq_timeout": 9, "train_timeout": 10, "zq_no_crossing": 11,
         "zq_confirm_miss": 12, "zq_pause_timeout": 13, "no_eye": 14, "trim_limit": 17}
TRACK_FLAGS = {"track_lost": 18, "zq_mission_fail": 19, "update_timeout": 20, "command_lost": 21}
BUS_HOLD, UPDATING, STEP_WAIT = 22, 23, 24
ZQ_TIMEOUT = 2500
QUIET_CYCLES = 500
PAUSE_TIMEOUT = 10000
WAIT_LIMIT = 80000
BAND_ROOM = 34
BAND_ROOM_SLACK = 2
FIRST_VREFS = (64, 80, 48, 96, 32, 112, 16, 127, 0)


def load_model(case):
    if not case.get("model"):
        raise ValueError(f"case {case.get('kind')} at {case.get('corner')} names no model file")
    return link.LinkModel.from_json(case["model"])


class AnalogSide:
    """Comparator and training reads answered by the model, as the analog blocks would."""

    def __init__(self, dut, answers):
        self.dut = dut
        self.answers = answers
        self.decisions = {"pd": 0, "pu": 0}
        self.reads = 0
        self.bursts = [0, 0]
        self.log = []
        self.trace = getattr(answers, "trace", None)

    async def comparator(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.zq_clk)
            pd_code = int(dut.zq_pd_code.value)
            if int(dut.zq_mode.value):
                mode, up = "pu", self.answers.zq_decide("pu", int(dut.zq_pu_code.value), pd_code=pd_code)
            else:
                mode, up = "pd", self.answers.zq_decide("pd", pd_code)
            self.decisions[mode] += 1
            self.log.append(mode)
            await Timer(COMPARATOR_DELAY_PS, unit="ps")
            dut.zq_up.value = up

    async def reader(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.trn_req)
            vref = vref_codes(dut)
            delay = int(dut.delay_code.value)
            burst = int(dut.trn_burst.value)
            bits = self.answers.training_stream(vref, delay, trim_code(dut), burst)
            if self.trace is not None:
                self.trace.append(read_record(self.answers, bits, vref, delay, trim_code(dut), burst))
            self.bursts[burst] += 1
            self.reads += 1
            await ClockCycles(dut.wclk, READ_LATENCY)
            for word in range(READ_WORDS):
                value = 0
                for bit in range(8):
                    for k in range(16):
                        value |= bits[bit][16 * word + k] << (16 * bit + k)
                dut.trn_data.value = value
                dut.trn_valid.value = 1
                await RisingEdge(dut.wclk)
            dut.trn_valid.value = 0


def vref_codes(dut):
    packed = int(dut.vref_codes.value)
    return [(packed >> (7 * bit)) & 0x7F for bit in range(8)]


def trim_code(dut):
    """The corrector's trim from its sign and magnitude selects."""
    magnitude = int(dut.dcc_mag.value)
    return -magnitude if int(dut.dcc_sgn.value) else magnitude


def signed6(value):
    value &= 0x3F
    return value - 64 if value & 0x20 else value


async def apb_write(dut, address, data):
    dut.psel.value = 1
    dut.penable.value = 0
    dut.pwrite.value = 1
    dut.paddr.value = address
    dut.pwdata.value = data
    await RisingEdge(dut.wclk)
    dut.penable.value = 1
    await RisingEdge(dut.wclk)
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0


async def apb_read(dut, address):
    dut.psel.value = 1
    dut.penable.value = 0
    dut.pwrite.value = 0
    dut.paddr.value = address
    await RisingEdge(dut.wclk)
    dut.penable.value = 1
    await RisingEdge(dut.wclk)
    value = int(dut.prdata.value)
    dut.psel.value = 0
    dut.penable.value = 0
    return value


async def apb_access(dut, address, data=None):
    """One read, or one write when data is given. Returns prdata and pslverr of the access phase."""
    dut.psel.value = 1
    dut.penable.value = 0
    dut.pwrite.value = 0 if data is None else 1
    dut.paddr.value = address
    dut.pwdata.value = 0 if data is None else data
    await RisingEdge(dut.wclk)
    dut.penable.value = 1
    await Timer(1, unit="ps")
    value, error = int(dut.prdata.value), int(dut.pslverr.value)
    await RisingEdge(dut.wclk)
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    return value, error


async def start(dut, answers, supply_good=True):
    """Clocks, idle inputs and reset, with the analog side running."""
    # the clocks toggle in the simulator's GPI layer rather than in Python: all 24 logic bench
    # cases print the same results either way, at about 60 % of the CPU time
    Clock(dut.wclk, 2000, unit="ps", impl="gpi").start()
    Clock(dut.qclk, 500, unit="ps", impl="gpi").start()
    for name in ("rclk", "rst_n", "supply_good", "vddq_changing", "psel", "penable", "pwrite",
                 "paddr", "pwdata", "zq_up", "trn_valid", "trn_data", "wr_cmd", "rd_cmd", "rx_nibble",
                 "track_req", "supply_step", "supply_settled"):
        getattr(dut, name).value = 0
    side = AnalogSide(dut, answers)
    cocotb.start_soon(side.comparator())
    cocotb.start_soon(side.reader())
    await ClockCycles(dut.wclk, 4)
    dut.rst_n.value = 1
    await ClockCycles(dut.wclk, 20)
    dut.supply_good.value = 1 if supply_good else 0
    return side


async def wait_state(dut, states, limit=WAIT_LIMIT, step=25):
    waited = 0
    while int(dut.state_code.value) not in states:
        if waited >= limit:
            raise AssertionError(f"still in state {STATE_NAMES[int(dut.state_code.value)]} "
                                 f"after {waited} cycles")
        await ClockCycles(dut.wclk, step)
        waited += step
    return waited


async def read_result(dut):
    status = await apb_read(dut, STATUS)
    codes = await apb_read(dut, CODES)
    low = await apb_read(dut, VREF_0)
    high = await apb_read(dut, VREF_1)
    cycles = await apb_read(dut, CYCLES)
    trim = await apb_read(dut, TRIM)
    vref = [(low >> (8 * k)) & 0x7F for k in range(4)] + [(high >> (8 * k)) & 0x7F for k in range(4)]
    if signed6(trim) != trim_code(dut):
        raise AssertionError(f"trim register {signed6(trim)} against dcc_sgn/dcc_mag {trim_code(dut)}")
    return {"state": STATE_NAMES[status & 7], "pu_code": codes & 0x7F, "pd_code": (codes >> 8) & 0x7F,
            "delay_code": (codes >> 16) & 0xFF, "slip": (codes >> 24) & 0xF,
            "trim_code": signed6(trim), "trim_ratio": (trim >> 8) & 0xFF,
            "slip_found": bool(status >> SLIP_FOUND & 1), "vref_codes": vref, "cycles": cycles,
            "flags": {name: bool(status >> bit & 1) for name, bit in FLAGS.items()},
            "track_flags": {name: bool(status >> bit & 1) for name, bit in TRACK_FLAGS.items()},
            "step_wait": bool(status >> STEP_WAIT & 1)}


# Reference checks on the model

def last_weak_pd(model, answers):
    level = model.zq_ref_v + answers.cmp_offset_v
    weak = [code for code in range(128) if (model.pd_node_v[code] > level) == model.cmp_up_when_input_above_ref]
    return max(weak) if weak else None


def last_weak_pu(model, answers, pd_code):
    level = model.zq_ref_v + answers.cmp_offset_v
    row = model.pu_node_table[pd_code]
    weak = [code for code in range(128) if (row[code] > level) != model.cmp_up_when_input_above_ref]
    return max(weak) if weak else None


def runs(passes):
    """(start, length) of each unbroken passing run."""
    found, start = [], None
    for code, good in enumerate(list(passes) + [False]):
        if good and start is None:
            start = code
        elif not good and start is not None:
            found.append((start, code - start))
            start = None
    return found


def run_score(run, top):
    """A run's weight as pass_run judges it: a run cut by either end counts half its length."""
    start, length = run
    return length if start == 0 or start + length - 1 == top else 2 * length


def best_run(found, top):
    """The run that pass_run keeps: the highest score, the first of equal ones unless a bounded
    run follows a cut one of the same score."""
    best = None
    for run in found:
        if best is None or run_score(run, top) > run_score(best, top) or (
                run_score(run, top) == run_score(best, top) and run_score(best, top) == best[1]
                and run_score(run, top) == 2 * run[1]):
            best = run
    return best


def room(run, top):
    """Codes from a run to the nearer end of the range."""
    start, length = run
    return min(start, top - (start + length - 1))


def chosen_band(passes, slips, band_room=BAND_ROOM):
    """The band that the first delay sweep takes, as (its best run, its slip). The runs of
    each slip form a band, weighed by its best run's score. The lowest band whose best run
    keeps band_room codes of room to either end is taken, and with none such the band with the
    most room (the lower of two alike). A band that scores less than half of the one taken so
    far is passed over, and one that scores more than twice replaces it."""
    top = len(passes) - 1
    bands = []
    for run in runs(passes):
        slip = slips[run[0]]
        if bands and bands[-1][1] == slip:
            bands[-1][0].append(run)
        else:
            bands.append(([run], slip))
    chosen = None
    for runs_of_band, slip in bands:
        run = best_run(runs_of_band, top)
        if chosen is None or run_score(run, top) > 2 * run_score(chosen[0], top) or (
                2 * run_score(run, top) >= run_score(chosen[0], top)
                and room(chosen[0], top) < band_room and room(run, top) > room(chosen[0], top)):
            chosen = (run, slip)
    return chosen


def check_centred(passes, code, what, slips=None, band_slips=()):
    """The code sits in the middle of the run that training should take, to a code or two.

    A run cut by either end of the range counts half its length against a bounded one, so a
    bounded run is taken unless it is shorter than half the longest cut run. The code must lie
    in a run of the kind taken, as long as the longest of that kind less 3 codes. With the
    slip of each code and the slips of the bands that can be taken, as over delay, only the
    runs of the code's own band count, and a code outside those bands fails.
    """
    found = runs(passes)
    if not found:
        raise AssertionError(f"{what}: the model passes at no code")
    if slips is not None:
        if slips[code] not in band_slips or not passes[code]:
            raise AssertionError(f"{what}: code {code} at slip {slips[code]} is not in a band that "
                                 f"training should take (slips {band_slips}, runs {found})")
        found = [run for run in found if slips[run[0]] == slips[code]]
    cut = [(start, length) for start, length in found if start == 0 or start + length == len(passes)]
    longest_cut = max((length for _, length in cut), default=0)
    bounded = [run for run in found if run not in cut and 2 * run[1] >= longest_cut]
    longest = max(length for _, length in bounded or found)
    home = [(start, length) for start, length in found if start <= code < start + length]
    if not home:
        raise AssertionError(f"{what}: code {code} fails on the model (runs {found})")
    start, length = home[0]
    middle = start + (length - 1) / 2
    if bounded and home[0] in cut:
        raise AssertionError(f"{what}: code {code} is in the run {start}..{start + length - 1} cut by an "
                             f"end of the range, where {bounded} are bounded")
    if length < longest - 3:
        raise AssertionError(f"{what}: code {code} is in a run of {length}, the longest is {longest}")
    if abs(code - middle) > 2 + 0.05 * length:
        raise AssertionError(f"{what}: code {code} is {code - middle:+.1f} from the middle of "
                             f"its run {start}..{start + length - 1}")
    return start, length


def byte_passes(probe, vref, trim):
    """The byte's passes over the delay codes at VREF and trim codes, and each code's slip.
    A band read at a slip outside 0 to 15 does not pass, because the words cannot hold it."""
    pattern = link.TRAINING_PATTERN
    passes, slips = [], []
    for code in range(256):
        slip = probe.slip_at(code, trim)
        bits = probe.training_read(vref, code, trim)
        passes.append(0 <= slip < link.READ_SLIPS and all(bits[b] == pattern[b] for b in range(8)))
        slips.append(slip)
    return passes, slips


def first_sweep_bands(probe, start_trim, band_room=BAND_ROOM):
    """The slips of the bands that the first delay sweep can take, at the first VREF code of the
    outward steps where the byte passes and at the trim that training starts from. A run whose
    room lies within BAND_ROOM_SLACK codes of band_room can qualify or not on the noise of one
    read at its edge, so the choices at band_room less and plus the slack count too."""
    for vref in FIRST_VREFS:
        passes, slips = byte_passes(probe, [vref] * 8, start_trim)
        if any(passes):
            return sorted({chosen_band(passes, slips, room_codes)[1]
                           for room_codes in range(band_room - BAND_ROOM_SLACK, band_room + BAND_ROOM_SLACK + 1)})
    return []


def check_training(model, answers, result, seed, start_trim=0, band_room=BAND_ROOM, band_slips=None):
    """The band taken in the first sweep, the delay centred in it at the trained VREFs, and
    each bit's VREF centred at the trained delay. Returns the byte's run and each bit's, the
    byte's passes over the delay codes and the slip of the byte's band.

    The probe stands where the answers stand, moved from the same model so that its bands lie
    at the same slips. The band is the one that a first sweep there would take, or, after
    tracking updates, any band whose slip is in band_slips.
    """
    probe = model.answers(seed + 1000)
    probe.eye_offset_ps = answers.eye_offset_ps
    probe.vref_offset_mv = answers.vref_offset_mv
    probe.read_slip = answers.read_slip
    probe.part_sigma = answers.part_sigma
    if answers.model is not answers.base_model:
        probe.move(*answers.condition)
    pattern = link.TRAINING_PATTERN
    vref, delay, trim = result["vref_codes"], result["delay_code"], result["trim_code"]
    taken = first_sweep_bands(probe, start_trim, band_room) if band_slips is None else list(band_slips)
    if not taken:
        raise AssertionError("the byte passes at no delay code at any VREF code of the first sweep")
    byte, slips = byte_passes(probe, vref, trim)
    delay_run = check_centred(byte, delay, "delay", slips, taken)
    bit_runs = []
    columns = [probe.training_read([code] * 8, delay, trim) for code in range(128)]
    for bit in range(8):
        passes = [columns[code][bit] == pattern[bit] for code in range(128)]
        bit_runs.append(check_centred(passes, vref[bit], f"VREF of bit {bit}"))
    return delay_run, bit_runs, byte, slips[delay]


def check_zq(model, answers, result):
    pd_expected = last_weak_pd(model, answers)
    if pd_expected is None or abs(result["pd_code"] - pd_expected) > 1:
        raise AssertionError(f"pd_code {result['pd_code']} against {pd_expected} on the model")
    pu_expected = last_weak_pu(model, answers, result["pd_code"])
    if pu_expected is None or abs(result["pu_code"] - pu_expected) > 1:
        raise AssertionError(f"pu_code {result['pu_code']} against {pu_expected} on the model")
    for name in ("pu_code", "pd_code"):
        if not 1 <= result[name] <= 125:
            raise AssertionError(f"{name} {result[name]} is at the end of its range")


def trim_tolerance_ps(model, result):
    """One trim step and a delay step over the ratio of the two that the logic uses."""
    ratio = result["trim_ratio"] / 32
    return model.trim_step_ps + link.step_beside(model.delay_ps, result["delay_code"]) / ratio


def trim_text(model, result, part_sigma):
    delay = result["delay_code"]
    residual = model.duty_ps(delay, result["trim_code"], part_sigma)
    ideal = model.ideal_trim(delay, part_sigma)
    return (f"part {part_sigma:+g} sigma ({model.part_dev_ps(delay, part_sigma):+.1f} ps): trim "
            f"{result['trim_code']} (ideal {ideal}), residual {residual:+.2f} ps")


def check_trim(model, result, part_sigma):
    """The part's odd timing error left at the trained delay and trim."""
    residual = model.duty_ps(result["delay_code"], result["trim_code"], part_sigma)
    tolerance = trim_tolerance_ps(model, result)
    text = f"{trim_text(model, result, part_sigma)}, limit {tolerance:.2f} ps"
    if abs(residual) > tolerance:
        raise AssertionError(text)
    return text


def raised(result, allowed=()):
    return [name for name, value in result["flags"].items() if value and name not in allowed]


def margins_text(model, result, part_sigma=0.0):
    try:
        margin_mv, margin_ui, _ = model.margins(result["vref_codes"], result["delay_code"],
                                                result["trim_code"], part_sigma)
        return f"model margin {margin_mv:.1f} mV, {margin_ui:.3f} UI"
    except Exception as error:      # the margin is printed for information only
        return f"model margin not available ({error})"


def check_ctle_enable(samples, reads):
    """The equaliser's enable against the read gate, from (rd_en, odt_en, ctle_en, oe) taken on
    each word clock edge. Every read must open one ctle_en window that rises before rd_en and
    falls after it, equal to odt_en throughout and never during a write."""
    for number, sample in enumerate(samples):
        if len(sample) != 4 or any(value not in (0, 1) for value in sample):
            raise ValueError(f"sample {number} is {sample!r}, not four levels")
    rd_en, odt_en, ctle_en, oe = ([sample[k] for sample in samples] for k in range(4))
    if rd_en[-1] or ctle_en[-1]:
        raise AssertionError("a read window is still open at the last sample")
    gates, enables = runs(rd_en), runs(ctle_en)
    if len(gates) != reads or len(enables) != reads:
        raise AssertionError(f"{reads} reads gave {len(gates)} rd_en and {len(enables)} ctle_en windows")
    for (gate, gate_length), (enable, enable_length) in zip(gates, enables):
        if not enable < gate:
            raise AssertionError(f"ctle_en rises at cycle {enable}, not before rd_en at {gate}")
        if not enable + enable_length > gate + gate_length:
            raise AssertionError(f"ctle_en falls at cycle {enable + enable_length}, not after rd_en "
                                 f"at {gate + gate_length}")
    apart = [cycle for cycle in range(len(samples)) if ctle_en[cycle] != odt_en[cycle]]
    if apart:
        raise AssertionError(f"ctle_en differs from odt_en at cycles {apart[:4]}")
    writing = [cycle for cycle in range(len(samples)) if ctle_en[cycle] and oe[cycle]]
    if writing:
        raise AssertionError(f"ctle_en is high during a write at cycles {writing[:4]}")
    return [(enable, enable_length, gate, gate_length) for (gate, gate_length), (enable, enable_length)
            in zip(gates, enables)]


# Cases

async def case_normal(dut, case, model, answers):
    side = await start(dut, answers)
    return await checked_bringup(dut, case, model, answers, side)


async def checked_bringup(dut, case, model, answers, side):
    await wait_state(dut, (MISSION, HALT))
    result = await read_result(dut)
    dut._log.info("result %s", result)
    allowed = case.get("allowed_flags", ())
    if result["state"] != "mission" or raised(result, allowed):
        raise AssertionError(f"bring-up ended in {result['state']} with flags {raised(result, allowed)}")
    band_slip = answers.slip_at(result["delay_code"], result["trim_code"])
    if not result["slip_found"] or result["slip"] != band_slip:
        raise AssertionError(f"slip {result['slip']} (found {result['slip_found']}) against {band_slip} "
                             f"of the band at delay code {result['delay_code']}")
    checks = (lambda: check_zq(model, answers, result),
              lambda: check_training(model, answers, result, case["seed"], case.get("start_trim", 0),
                                     case.get("band_room", BAND_ROOM)))
    if case.get("report_checks"):
        # the blocks bench takes the codes whatever the checks find, and reports what they find
        result["check_failures"] = []
        for check in checks:
            try:
                check()
            except AssertionError as error:
                result["check_failures"].append(str(error))
    else:
        for check in checks:
            check()
    result["training_us"] = result["cycles"] * 2 / 1000
    result["reads"] = side.reads
    result["trim_reads"] = side.bursts[1]
    if side.bursts[1] == 0:
        raise AssertionError(f"training made {side.reads} reads and none of the trim burst")
    if not (answers.eye_offset_ps or answers.vref_offset_mv):
        result["note"] = (f"{margins_text(answers.model, result, answers.part_sigma)}, "
                          f"{trim_text(answers.model, result, answers.part_sigma)}")
    return result


async def case_zq_only(dut, case, model, answers):
    """Bring-up up to the end of ZQ, for the codes that the transistor runs need first."""
    await start(dut, answers)
    await wait_state(dut, (TRAIN, MISSION, HALT), step=5)
    result = await read_result(dut)
    dut._log.info("result %s", result)
    if result["state"] == "halt" or raised(result):
        raise AssertionError(f"ZQ ended in {result['state']} with flags {raised(result)}")
    check_zq(model, answers, result)
    return result


async def case_missing_rzq(dut, case, model, answers):
    answers.zq_present = False
    await start(dut, answers)
    await wait_state(dut, (MISSION, HALT))
    result = await read_result(dut)
    if result["state"] != "halt":
        raise AssertionError(f"bring-up reached {result['state']} without a ZQ resistor")
    if not (result["flags"]["zq_timeout"] and result["flags"]["zq_no_crossing"]):
        raise AssertionError(f"missing resistor flags {raised(result)}, want zq_timeout and zq_no_crossing")
    if (result["pu_code"], result["pd_code"]) != (64, 64):
        raise AssertionError(f"driver codes moved to {result['pu_code']}/{result['pd_code']} without a calibration")
    return result


async def hold_vddq(dut, side, cycles):
    """Hold vddq_changing high, then wait for the loop to restart. Returns the quiet cycles."""
    applied = (int(dut.pu_code.value), int(dut.pd_code.value))
    # Allow the synchroniser and a comparison already in flight before counting
    dut.vddq_changing.value = 1
    await ClockCycles(dut.wclk, 4)
    before = dict(side.decisions)
    await ClockCycles(dut.wclk, cycles)
    if side.decisions != before:
        raise AssertionError("the comparator was clocked while VDDQ was changing")
    if (int(dut.pu_code.value), int(dut.pd_code.value)) != applied:
        raise AssertionError("the driver codes changed during the pause")
    dut.vddq_changing.value = 0

    # The search restarts in pd mode once VDDQ has been quiet for 1 us
    quiet = 0
    while side.decisions == before:
        await RisingEdge(dut.wclk)
        quiet += 1
        if quiet > 4 * QUIET_CYCLES:
            raise AssertionError("the loop did not restart after the pause")
    if side.log[-1] != "pd":
        raise AssertionError("the loop restarted in pu mode, not from the pd search")
    if quiet < QUIET_CYCLES:
        raise AssertionError(f"the loop restarted {quiet} cycles after VDDQ settled, before 1 us")
    return quiet


async def case_zq_stop(dut, case, model, answers):
    """VDDQ changes in the middle of the pull-up search for longer than the ZQ time-out."""
    side = await start(dut, answers)
    while not (int(dut.zq_mode.value) and side.decisions["pu"] >= 12):
        await RisingEdge(dut.wclk)
    quiet = await hold_vddq(dut, side, case.get("pause_cycles", ZQ_TIMEOUT + 500))
    await wait_state(dut, (MISSION, HALT))
    result = await read_result(dut)
    if result["state"] != "mission" or raised(result):
        raise AssertionError(f"after the pause bring-up ended in {result['state']} with flags {raised(result)}")
    check_zq(model, answers, result)
    result["note"] = f"restart {quiet} cycles after VDDQ settled"
    return result


async def case_zq_stop_late(dut, case, model, answers):
    """VDDQ changes late in the pu confirmation again and again, until a pause begins after the
    calibration has run for longer than the ZQ time-out less one whole calibration."""
    side = await start(dut, answers)
    running = {"cycles": 0}

    async def count_running():
        while True:
            await RisingEdge(dut.wclk)
            if int(dut.state_code.value) == ZQ and not int(dut.zq_paused.value):
                running["cycles"] += 1

    await wait_state(dut, (ZQ,), step=1)
    counter = cocotb.start_soon(count_running())
    starts = []
    for _ in range(case["pauses"]):
        pu_before = side.decisions["pu"]
        while side.decisions["pu"] - pu_before < case["pu_decisions"]:
            await RisingEdge(dut.wclk)
            if int(dut.state_code.value) != ZQ:
                raise AssertionError(f"ZQ ended in {STATE_NAMES[int(dut.state_code.value)]} before "
                                     f"pause {len(starts) + 1}")
        starts.append(running["cycles"])
        await hold_vddq(dut, side, case["pause_cycles"])
    counter.cancel()
    if starts[-1] <= ZQ_TIMEOUT - case["calibration_cycles"]:
        raise AssertionError(f"the last pause began at running cycle {starts[-1]}, not late enough")
    result = await checked_bringup(dut, case, model, answers, side)
    result["note"] = f"pauses began at running cycles {starts}"
    return result


async def case_zq_rerun(dut, case, model, answers):
    """A calibration that fails, then a ZQ command once the fault is gone: no flag is left."""
    side = await start(dut, answers)
    if case["fault"] == "missing_rzq":
        answers.zq_present = False
        expected = ["zq_timeout", "zq_no_crossing"]
    else:
        while not (int(dut.zq_mode.value) and side.decisions["pu"] >= 12):
            await RisingEdge(dut.wclk)
        dut.vddq_changing.value = 1
        expected = ["zq_pause_timeout"]
    await wait_state(dut, (MISSION, HALT), limit=PAUSE_TIMEOUT + 2000)
    failed = await read_result(dut)
    if failed["state"] != "halt" or sorted(raised(failed)) != sorted(expected):
        raise AssertionError(f"{case['fault']} ended in {failed['state']} with flags {raised(failed)}")

    answers.zq_present = True
    dut.vddq_changing.value = 0
    await ClockCycles(dut.wclk, QUIET_CYCLES)
    await apb_write(dut, CONTROL, 0b0101)
    await ClockCycles(dut.wclk, 4)
    result = await checked_bringup(dut, case, model, answers, side)
    result["note"] = f"after {case['fault']} with flags {','.join(raised(failed))}"
    return result


async def case_zq_stop_long(dut, case, model, answers):
    """VDDQ keeps changing past the pause time-out."""
    side = await start(dut, answers)
    while not (int(dut.zq_mode.value) and side.decisions["pu"] >= 12):
        await RisingEdge(dut.wclk)
    dut.vddq_changing.value = 1
    await wait_state(dut, (MISSION, HALT), limit=PAUSE_TIMEOUT + 2000)
    result = await read_result(dut)
    if result["state"] != "halt" or raised(result) != ["zq_pause_timeout"]:
        raise AssertionError(f"long pause ended in {result['state']} with flags {raised(result)}")
    return result


async def case_vref_offset(dut, case, model, answers):
    """The eye sits above the VDDQ/4 code, so the first delay sweep must step VREF outward."""
    answers.vref_offset_mv = case["vref_offset_mv"]
    result = await case_normal(dut, case, model, answers)
    low = min(result["vref_codes"])
    if low <= 64 + 16:
        raise AssertionError(f"VREF codes {result['vref_codes']} did not follow the eye up")
    return result


async def case_no_eye(dut, case, model, answers):
    answers.vref_offset_mv = case["vref_offset_mv"]
    await start(dut, answers)
    await wait_state(dut, (MISSION, HALT))
    result = await read_result(dut)
    if result["state"] != "halt" or raised(result) != ["no_eye"]:
        raise AssertionError(f"closed eye ended in {result['state']} with flags {raised(result)}")
    if result["slip_found"]:
        raise AssertionError(f"slip {result['slip']} found with the eye closed")
    return result


async def case_early_eye(dut, case, model, answers):
    """The eye moved early, so that the lowest band begins below delay code 0. The delay must
    be centred in a band that is bounded."""
    answers.eye_offset_ps = case["eye_offset_ps"]
    side = await start(dut, answers)
    result = await checked_bringup(dut, case, model, answers, side)
    (first, length), _, byte, _ = check_training(model, answers, result, case["seed"])
    if not byte[0]:
        raise AssertionError(f"the byte fails at delay code 0 (runs {runs(byte)}), so the eye does not "
                             f"begin below it")
    if first == 0 or first + length == len(byte):
        raise AssertionError(f"delay {result['delay_code']} is in the run {first}..{first + length - 1}, "
                             f"cut by an end of the range")
    result["note"] = f"byte passes at {runs(byte)} (start, length), delay in {first}..{first + length - 1}"
    return result


async def case_phases(dut, case, model, answers):
    """Training repeated with the eye moved by steps of an eighth of a UI."""
    await start(dut, answers)
    await wait_state(dut, (MISSION, HALT))
    first = await read_result(dut)
    if first["state"] != "mission":
        raise AssertionError(f"bring-up ended in {first['state']} with flags {raised(first)}")
    placed = []
    trim = first["trim_code"]
    for step in range(case["phases"]):
        answers.eye_offset_ps = step * link.UI_PS / case["phases"]
        await apb_write(dut, CONTROL, 0b0110)
        await ClockCycles(dut.wclk, 4)
        await wait_state(dut, (MISSION, HALT))
        result = await read_result(dut)
        if result["state"] != "mission" or raised(result):
            raise AssertionError(f"phase {answers.eye_offset_ps:.1f} ps: ended in {result['state']} "
                                 f"with flags {raised(result)}")
        try:
            check_training(model, answers, result, case["seed"] + step, trim)
        except AssertionError as error:
            raise AssertionError(f"phase {answers.eye_offset_ps:.1f} ps: {error}") from None
        placed.append(result["delay_code"])
        trim = result["trim_code"]
        dut._log.info("phase %.1f ps: delay code %d, VREF %s", answers.eye_offset_ps,
                      result["delay_code"], result["vref_codes"])
    first["delay_codes"] = placed
    return first


async def case_zq_noise(dut, case, model, answers):
    """A pd code sits exactly on the comparison level, and ZQ runs again and again."""
    level = model.zq_ref_v + answers.cmp_offset_v
    crossing = last_weak_pd(model, answers)
    model.pd_node_v = model.pd_node_v + (level - model.pd_node_v[crossing])
    side = await start(dut, answers)
    await wait_state(dut, (MISSION, HALT))
    found = []
    for _ in range(case["repeats"]):
        await apb_write(dut, CONTROL, 0b0101)
        await ClockCycles(dut.wclk, 4)
        await wait_state(dut, (MISSION, HALT))
        result = await read_result(dut)
        found.append(result["pd_code"])
        if result["state"] != "mission" or raised(result):
            raise AssertionError(f"calibration {len(found)} ended in {result['state']} with flags "
                                 f"{raised(result)}, pd codes so far {found}")
    if not set(found) <= {crossing - 1, crossing}:
        raise AssertionError(f"pd codes {found} around a level at code {crossing}")
    result["pd_codes"] = found
    result["note"] = f"code {crossing} on the level, {side.decisions['pd']} pd decisions"
    return result


async def case_between_bursts(dut, case, model, answers):
    """ZQ reruns in mission under back-to-back reads, and the new pair lands between bursts."""
    side = await start(dut, answers)
    await wait_state(dut, (MISSION, HALT))
    before = await read_result(dut)
    model.pd_node_v = model.pd_node_v - case["pd_shift_mv"] * 1e-3
    dut.rd_cmd.value = 1
    await apb_write(dut, CONTROL, 0b0101)
    changes = []
    codes = (int(dut.pu_code.value), int(dut.pd_code.value))
    for cycle in range(case["cycles"]):
        await RisingEdge(dut.wclk)
        now = (int(dut.pu_code.value), int(dut.pd_code.value))
        if now != codes:
            changes.append((cycle, int(dut.rd_en.value), int(dut.odt_en.value), int(dut.oe.value)))
            codes = now
    dut.rd_cmd.value = 0
    await wait_state(dut, (MISSION, HALT))
    result = await read_result(dut)
    if result["state"] != "mission" or raised(result):
        raise AssertionError(f"ZQ under reads ended in {result['state']} with flags {raised(result)}")
    if result["pd_code"] == before["pd_code"] or len(changes) != 1:
        raise AssertionError(f"pd code {before['pd_code']} -> {result['pd_code']}, changes {changes}")
    if any(changes[0][1:]):
        raise AssertionError(f"the pair changed during a burst (rd_en, odt_en, oe = {changes[0][1:]})")
    result["note"] = f"pd {before['pd_code']} -> {result['pd_code']} at cycle {changes[0][0]}, {side.reads} reads"
    return result


def delayed(nibbles, bits):
    """Nibbles of a stream delayed by some bits, bit 0 of each nibble first in time."""
    stream = [0] * bits + [(nibble >> k) & 1 for nibble in nibbles for k in range(4)]
    stream += [0] * (-len(stream) % 4)
    return [sum(stream[4 * n + k] << k for k in range(4)) for n in range(len(stream) // 4)]


async def case_loopback(dut, case, model, answers):
    """Mission writes looped back as reads through the read FIFO, gearbox and checker. Each
    read returns its burst at the slip that training found, as the strobe at the trained delay
    would."""
    await start(dut, answers)
    await wait_state(dut, (MISSION, HALT))
    slip = (await read_result(dut))["slip"]
    sent = []

    async def capture():
        while True:
            await RisingEdge(dut.qclk)
            if int(dut.tx_valid.value):
                sent.append(int(dut.tx_nibble.value))

    async def strobe(nibbles):
        # rclk runs only while the strobe toggles, a nibble on each rising edge
        await RisingEdge(dut.rd_en)
        await Timer(1500, unit="ps")
        for nibble in nibbles + [0, 0]:
            dut.rx_nibble.value = nibble
            await Timer(250, unit="ps")
            dut.rclk.value = 1
            await Timer(250, unit="ps")
            dut.rclk.value = 0

    samples = []

    async def enables():
        while True:
            await RisingEdge(dut.wclk)
            samples.append(tuple(int(signal.value) for signal in (dut.rd_en, dut.odt_en, dut.ctle_en, dut.oe)))

    watcher = cocotb.start_soon(capture())
    sampler = cocotb.start_soon(enables())
    for burst in range(case["bursts"]):
        dut.wr_cmd.value = 1
        await RisingEdge(dut.wclk)
        dut.wr_cmd.value = 0
        await ClockCycles(dut.wclk, 20)
        nibbles = sent[32 * burst:32 * burst + 32]
        if len(nibbles) != 32:
            raise AssertionError(f"write burst {burst} sent {len(nibbles)} nibbles, not 32")
        reader = cocotb.start_soon(strobe(delayed(nibbles, slip)))
        dut.rd_cmd.value = 1
        await RisingEdge(dut.wclk)
        dut.rd_cmd.value = 0
        await ClockCycles(dut.wclk, 30)
        reader.cancel()
    watcher.cancel()
    sampler.cancel()
    errors = await apb_read(dut, 0x24)
    bits = await apb_read(dut, 0x28)
    result = await read_result(dut)
    windows = check_ctle_enable(samples, case["bursts"])
    result["note"] = (f"{bits} bits checked, {errors} errors, ctle_en and rd_en windows "
                      f"(start, cycles, start, cycles) {windows}")
    if errors != 0 or bits < 16 * 7 * case["bursts"]:
        raise AssertionError(f"loopback checked {bits} bits with {errors} errors")
    return result


async def retrain(dut, side, answers):
    side.answers = answers
    await apb_write(dut, CONTROL, 0b0110)
    await ClockCycles(dut.wclk, 4)
    await wait_state(dut, (MISSION, HALT))
    return await read_result(dut)


async def case_slip(dut, case, model, answers):
    """The read path delays every burst by some bits, and training must find it.

    The bring-up runs at the slip. Then training runs twice more from the same seed and the
    same trim, at the slip and at the lowest slip of the same parity (0 or 1), and both must
    end on exactly the same codes, each at its band's slip. A slip of the other parity hands
    the even bits to the other sampler, which passes at other delay codes.
    """
    answers.read_slip = case["read_slip"]
    side = await start(dut, answers)
    result = await checked_bringup(dut, case, model, answers, side)
    codes = {}
    slips = (case["read_slip"], case["read_slip"] % 2)
    for slip in slips:
        await apb_write(dut, TRIM, result["trim_ratio"] << 8 | (result["trim_code"] & 0x3F))
        again = model.answers(case["seed"] + 500)
        again.read_slip = slip
        found = await retrain(dut, side, again)
        band_slip = again.slip_at(found["delay_code"], found["trim_code"])
        if found["state"] != "mission" or raised(found) or not found["slip_found"] or found["slip"] != band_slip:
            raise AssertionError(f"training at slip {slip} ended in {found['state']} with flags "
                                 f"{raised(found)}, slip {found['slip']} (found {found['slip_found']}) "
                                 f"against {band_slip}")
        codes[slip] = (found["delay_code"], found["vref_codes"], found["trim_code"])
    if codes[slips[0]] != codes[slips[1]]:
        raise AssertionError(f"codes at slip {slips[0]} {codes[slips[0]]} differ from those at slip "
                             f"{slips[1]} {codes[slips[1]]}")
    result["note"] = f"slip {result['slip']} found, retrained codes equal at slips {slips[0]} and {slips[1]}"
    return result


async def case_duty(dut, case, model, answers):
    """Strobe parts given in sigmas of the model's mismatch draws, each trained from a trim of 0.

    The first part comes up with the bring-up, and each further one is trained again after
    the trim is written back to 0, as a new part would start. Each must end within one trim
    step and a delay step over the ratio of the odd timing error that cancels, and with the
    trim short of the end of its range.
    """
    parts = [float(part) for part in case["parts"]]
    answers.part_sigma = parts[0]
    side = await start(dut, answers)
    first = await checked_bringup(dut, case, model, answers, side)
    found_parts = [(parts[0], first)]

    # a written -32 is taken as -31 and reaches the selects
    await apb_write(dut, TRIM, first["trim_ratio"] << 8 | 0x20)
    written = await read_result(dut)
    if written["trim_code"] != -31 or (int(dut.dcc_sgn.value), int(dut.dcc_mag.value)) != (1, 31):
        raise AssertionError(f"trim write of -32 reads back {written['trim_code']}")
    for number, part in enumerate(parts[1:], 1):
        await apb_write(dut, TRIM, first["trim_ratio"] << 8)
        again = model.answers(case["seed"] + 100 * number)
        again.part_sigma = part
        found = await retrain(dut, side, again)
        if found["state"] != "mission" or raised(found, ("trim_limit",)):
            raise AssertionError(f"part {part:+g} sigma: training ended in {found['state']} with flags "
                                 f"{raised(found)}")
        check_training(model, again, found, case["seed"] + 100 * number)
        found_parts.append((part, found))

    # judge every part before the case fails, so that all residuals are printed
    notes, missed = [], False
    for part, found in found_parts:
        limit = " with trim_limit raised" if found["flags"]["trim_limit"] else ""
        try:
            text = check_trim(model, found, part)
            if limit:
                raise AssertionError(text)
            notes.append(f"{text}, {margins_text(model, found, part)}")
        except AssertionError as error:
            notes.append(f"{error}{limit} MISSED, {margins_text(model, found, part)}")
            missed = True
    first["note"] = "; ".join(notes)
    dut._log.info("trims: %s", first["note"])
    if missed:
        raise AssertionError(first["note"])
    return first


async def check_boost(dut, expected, when):
    value, error = await apb_access(dut, BOOST)
    pin = int(dut.ctle_boost.value)
    if (value, error, pin) != (expected, 0, expected):
        raise AssertionError(f"BOOST {when} reads {value:#x} (pslverr {error}) with ctle_boost {pin}, "
                             f"not {expected}")


async def case_registers(dut, case, model, answers):
    """The equaliser's boost register from reset, through writes with the upper bits set, the
    bring-up, a retraining and a ZQ rerun, which must all leave it alone."""
    codes = case.get("codes", [3, 0, 2, 1])
    if codes[-1] == BOOST_DEFAULT:
        raise ValueError(f"the last code written, {codes[-1]}, must differ from the default")
    side = await start(dut, answers)
    await check_boost(dut, BOOST_DEFAULT, "after reset")
    _, error = await apb_access(dut, BOOST + 4)
    if not error:
        raise AssertionError(f"address {BOOST + 4:#x} past BOOST reads without pslverr")
    await wait_state(dut, (MISSION, HALT))
    await check_boost(dut, BOOST_DEFAULT, "after the bring-up")

    for code in codes:
        _, error = await apb_access(dut, BOOST, 0xFFFF_FFFC | code)
        if error:
            raise AssertionError(f"write of {code} to BOOST raised pslverr")
        await check_boost(dut, code, f"after a write of {code}")

    kept = codes[-1]
    found = await retrain(dut, side, model.answers(case["seed"] + 700))
    if found["state"] != "mission" or raised(found):
        raise AssertionError(f"retraining ended in {found['state']} with flags {raised(found)}")
    await check_boost(dut, kept, "after a retraining")
    await apb_write(dut, CONTROL, 0b0101)
    await ClockCycles(dut.wclk, 4)
    await wait_state(dut, (MISSION, HALT))
    await check_boost(dut, kept, "after a ZQ rerun")
    result = await read_result(dut)
    result["note"] = f"BOOST reset {BOOST_DEFAULT}, written {codes}, {kept} kept through training and ZQ"
    return result


# Drift after training

WORD_NS = 2
TICK_CYCLES = 16384
UPDATE_LIMIT = 2500
UPDATE_TIMEOUT = 25000
RETRAIN_LIMIT = 60000
OUTPUTS = ("prdata", "pready", "pslverr", "pu_code", "pd_code", "zq_pu_code", "zq_pd_code", "zq_mode",
           "zq_clk", "vref_codes", "delay_code", "dcc_sgn", "dcc_mag", "rd_en", "odt_en", "ctle_en",
           "ctle_boost", "oe", "trn_req", "trn_burst", "bus_hold", "tx_valid", "tx_nibble", "mission",
           "state_code")


def cycles_since(began_ns):
    return round((get_sim_time("ns") - began_ns) / WORD_NS)


async def rises_within(signal, cycles):
    """True when the signal rises within so many word cycles."""
    edge = RisingEdge(signal)
    return await First(edge, Timer(cycles * WORD_NS, unit="ns")) is edge


async def pulse(dut, signal):
    signal.value = 1
    await RisingEdge(dut.wclk)
    signal.value = 0


async def next_update(dut, wait_cycles):
    """The next update from its update pulse to its end, or None when none starts within
    wait_cycles. The end is done, lost, or timeout when neither came within the top's time-out."""
    if not await rises_within(dut.update, wait_cycles):
        return None
    began = get_sim_time("ns")
    done, lost = RisingEdge(dut.update_done), RisingEdge(dut.track_lost)
    fired = await First(done, lost, Timer((UPDATE_TIMEOUT + 50) * WORD_NS, unit="ns"))
    await ReadOnly()
    end = "done" if fired is done else "lost" if fired is lost else "timeout"
    record = {"end": end, "cycles": cycles_since(began), "began_ns": began, "ended_ns": get_sim_time("ns"),
              "band_step": end == "done" and bool(int(dut.training.band_step.value))}
    await RisingEdge(dut.wclk)
    return record


async def requested_update(dut, wait_cycles=100):
    """A track_req pulse and the update that follows it."""
    watcher = cocotb.start_soon(next_update(dut, wait_cycles))
    await pulse(dut, dut.track_req)
    return await watcher


async def retrained(dut, began_ns):
    """Wait for mission after a full training that the top started, two cycles after track_lost.
    Returns its result and the time in us from began_ns to the entry to mission."""
    await wait_state(dut, (TRAIN, HALT), limit=20, step=1)
    entry = RisingEdge(dut.mission)
    if await First(entry, Timer(RETRAIN_LIMIT * WORD_NS, unit="ns")) is entry:
        began_us = cycles_since(began_ns) * WORD_NS / 1000
    else:
        began_us = float("nan")
    await ClockCycles(dut.wclk, 2)
    return await read_result(dut), began_us


def own_point(model, temp_c, vdd):
    if model.drift is None:
        raise link.ModelError(f"the {model.corner} model has no drift table, so it cannot be moved")
    own = model.drift.own
    return link.same_point(temp_c, own.temp_c) and (vdd is None or link.same_point(vdd, own.vdd))


def turns(temps):
    """Indexes of the path's ends: where it turns, and its last point."""
    return [k for k in range(1, len(temps))
            if k == len(temps) - 1 or (temps[k + 1] - temps[k]) * (temps[k] - temps[k - 1]) < 0]


def reads_pass(model, answers, result, seed):
    """Whether a training read at the codes and slip that the logic holds returns every bit whole,
    on a probe that stands where the answers stand."""
    probe = model.answers(seed + 2000)
    probe.read_slip = answers.read_slip
    probe.part_sigma = answers.part_sigma
    if answers.model is not answers.base_model:
        probe.move(*answers.condition)
    streams = probe.training_stream(result["vref_codes"], result["delay_code"], result["trim_code"])
    slip = result["slip"]
    return [list(streams[bit][slip:slip + link.TRAINING_BITS]) == list(link.TRAINING_PATTERN[bit])
            for bit in range(8)]


def tracked_text(answers, result, trained, part_sigma):
    """Margins on the moved model at the tracked codes and, untracked, at the trained ones."""
    temp_c, vdd, _ = answers.condition
    return (f"at {temp_c:g} C {vdd:g} V tracked (delay {result['delay_code']}, trim {result['trim_code']}, "
            f"slip {result['slip']}) {margins_text(answers.model, result, part_sigma)}, untracked "
            f"{margins_text(answers.model, trained, part_sigma)}")


def check_tracked(model, answers, result, seed, what):
    """The logic's slip is its band's on the moved model, and the codes are centred there."""
    band_slip = answers.slip_at(result["delay_code"], result["trim_code"])
    if result["slip"] != band_slip:
        raise AssertionError(f"{what}: slip {result['slip']} against {band_slip} of the band at delay "
                             f"code {result['delay_code']}")
    try:
        check_training(model, answers, result, seed, band_slips=[result["slip"]])
    except AssertionError as error:
        raise AssertionError(f"{what}: {error}") from None


async def case_crossing(dut, case, model, answers):
    """Bring-up at the path's first temperature, then a step along case["temps"] (by default the
    drift table's whole range) and an update after each step.

    With drive "timer" INTERVAL is set to 1, its smallest unit, so that a tick comes every
    16384 cycles, reruns ZQ and raises an update. Each bench interval stands for the
    datasheet's interval of 100 ms, over which its slew of 10 C/s moves 1 C. The model moves
    once each update has ended, so that the next tick's update reads the new temperature, with
    the termination back at its own value after the tick's ZQ rerun. With drive "request" each
    step is a track_req, and the termination is set back as the timer's ZQ rerun would do it.
    The case checks that no track is lost, no update times out, every update ends within 2500
    cycles (5 us), the slip stays the band's, each tick reruns ZQ, and the codes are centred
    on the moved model at each end of the path.
    """
    temps = [float(temp) for temp in case.get("temps") or logicbench.crossing_path(model.drift)]
    if len(temps) < 2:
        raise ValueError(f"a crossing needs at least two temperatures, got {temps}")
    vdd = case.get("vdd")
    timer = case.get("drive", "request") == "timer"
    part = answers.part_sigma
    answers.read_slip = case.get("read_slip", 0)
    if not own_point(model, temps[0], vdd):
        answers.move(temps[0], vdd)
    side = await start(dut, answers)
    trained = await checked_bringup(dut, case, model, answers, side)
    failures = list(trained.get("check_failures", []))
    trained["bringup_check_failures"] = list(failures)
    notes = [f"trained at {temps[0]:g} C {margins_text(answers.model, trained, part)}"]

    # step and update
    if timer:
        await apb_write(dut, INTERVAL, 1)
    ends = turns(temps)
    steps = []
    result = trained
    no_rerun = []
    for index, temp in enumerate(temps[1:], 1):
        answers.move(temp, vdd, zq_rerun=True)
        if timer:
            decisions = sum(side.decisions.values())
            update = await next_update(dut, TICK_CYCLES + 1000)
            if sum(side.decisions.values()) == decisions:
                no_rerun.append(temp)
        else:
            update = await requested_update(dut)
        if update is None:
            failures.append(f"no update came at {temp:g} C")
            break
        if update["end"] != "done":
            result, _ = await retrained(dut, update["ended_ns"])
        else:
            result = await read_result(dut)
        steps.append({"temp_c": temp, "vdd": answers.condition[1], "delay_code": result["delay_code"],
                      "trim_code": result["trim_code"], "slip": result["slip"],
                      "vref_codes": result["vref_codes"], "update_cycles": update["cycles"],
                      "end": update["end"], "band_step": update["band_step"],
                      "track_lost": update["end"] == "lost", "flags": {**result["flags"], **result["track_flags"]}})
        if result["state"] != "mission":
            failures.append(f"ended in {result['state']} after the update at {temp:g} C")
            break
        if result["slip"] != answers.slip_at(result["delay_code"], result["trim_code"]):
            failures.append(f"slip {result['slip']} at {temp:g} C against "
                            f"{answers.slip_at(result['delay_code'], result['trim_code'])} of the band "
                            f"at delay code {result['delay_code']}")
        if index in ends:
            notes.append(tracked_text(answers, result, trained, part))
            try:
                check_tracked(model, answers, result, case["seed"], f"at {temp:g} C")
            except AssertionError as error:
                failures.append(str(error))

    # judge the whole path
    lost = [step["temp_c"] for step in steps if step["track_lost"]]
    timed_out = [step["temp_c"] for step in steps if step["end"] == "timeout"]
    slow = [(step["temp_c"], step["update_cycles"]) for step in steps if step["update_cycles"] > UPDATE_LIMIT]
    raised_flags = raised({"flags": result["track_flags"]})
    if lost:
        failures.append(f"track lost at {lost} C")
    if timed_out:
        failures.append(f"update timed out at {timed_out} C")
    if slow:
        failures.append(f"updates past {UPDATE_LIMIT} cycles at (C, cycles) {slow[:4]}")
    if raised_flags:
        failures.append(f"tracking flags {raised_flags} raised")
    if no_rerun:
        failures.append(f"no ZQ rerun before the updates at {no_rerun} C")
    if len(steps) < len(temps) - 1:
        failures.append(f"{len(steps)} of {len(temps) - 1} steps made")
    longest = max((step["update_cycles"] for step in steps), default=0)
    band_steps = [(step["temp_c"], step["slip"]) for step in steps if step["band_step"]]
    delays = [step["delay_code"] for step in steps] or [trained["delay_code"]]
    notes.insert(1, f"{len(steps)} updates ({'timer' if timer else 'track_req'}), longest {longest} cycles "
                    f"({longest * WORD_NS / 1000:.2f} us), band steps (C, slip) {band_steps}, "
                    f"delay {min(delays)}..{max(delays)}")
    notes.append(trim_text(answers.model, result, part))
    trained["steps"] = steps
    trained["final"] = {key: result[key] for key in ("delay_code", "trim_code", "slip", "vref_codes")}
    trained["note"] = "; ".join(notes)
    dut._log.info("crossing: %s", trained["note"])
    if case.get("report_checks"):
        trained["check_failures"] = failures
    elif failures:
        raise AssertionError(f"{'; '.join(failures)} ({trained['note']})")
    return trained


def check_retrained(model, answers, result, seed, start_trim):
    """Mission after a full training that a lost track started, with only track_lost raised and
    the codes centred on the moved model in the band that the first sweep takes there."""
    if result["state"] != "mission" or raised(result, ("trim_limit",)):
        raise AssertionError(f"the retraining ended in {result['state']} with flags {raised(result)}")
    others = [name for name in raised({"flags": result["track_flags"]}) if name != "track_lost"]
    if not result["track_flags"]["track_lost"] or others:
        raise AssertionError(f"tracking flags {raised({'flags': result['track_flags']})} after the "
                             f"retraining, where track_lost alone must be set")
    band_slip = answers.slip_at(result["delay_code"], result["trim_code"])
    if result["slip"] != band_slip:
        raise AssertionError(f"slip {result['slip']} against {band_slip} of the band at delay code "
                             f"{result['delay_code']}")
    check_training(model, answers, result, seed, start_trim)


def pass_text(whole):
    failing = [bit for bit in range(8) if not whole[bit]]
    return "pass" if not failing else f"fail on bits {failing}"


async def case_jump(dut, case, model, answers):
    """A temperature step at once after training at the corner's own point, larger than an
    update's window. With no update the margins at the trained codes and whether a training read
    still passes are printed. An update is then requested, which must lose its track and start a
    full training that ends in mission with the codes centred on the moved model."""
    answers.read_slip = case.get("read_slip", 0)
    part = answers.part_sigma
    side = await start(dut, answers)
    trained = await checked_bringup(dut, case, model, answers, side)
    own = model.condition[0]
    answers.move(case["temp_c"])
    notes = [f"trained at {own:g} C {margins_text(model, trained, part)}",
             f"at {case['temp_c']:g} C untracked {margins_text(answers.model, trained, part)}, training "
             f"reads {pass_text(reads_pass(model, answers, trained, case['seed']))}"]

    # the update must give up and hand over to a full training
    update = await requested_update(dut)
    if update is None:
        raise AssertionError("no update followed track_req")
    if update["end"] != "lost":
        raise AssertionError(f"the update after {own:g} -> {case['temp_c']:g} C ended {update['end']} after "
                             f"{update['cycles']} cycles, not lost ({'; '.join(notes)})")
    result, retrain_us = await retrained(dut, update["ended_ns"])
    check_retrained(model, answers, result, case["seed"], trained["trim_code"])
    notes.append(f"track lost after {update['cycles']} cycles, retrained in {retrain_us:.1f} us to delay "
                 f"{result['delay_code']} slip {result['slip']} trim {result['trim_code']}, "
                 f"{margins_text(answers.model, result, part)}")
    result["note"] = "; ".join(notes)
    return result


async def case_vdd_step(dut, case, model, answers):
    """A commanded VDD step: supply_step, the model at the new VDD at once, supply_settled raised
    settle_cycles later. Mission reads wait from the command until the update after it has
    ended (STATUS bit 24, a read given meanwhile is kept), the update starts no sooner than
    500 cycles after the settled report, and it either tracks or falls back to full training,
    with the codes centred on the moved model either way. The kept read must be served once the
    codes are in place: after update_done, or after the full training that a lost track starts,
    because the codes that lost their track are the ones the step moved off the eye."""
    answers.read_slip = case.get("read_slip", 0)
    part = answers.part_sigma
    side = await start(dut, answers)
    trained = await checked_bringup(dut, case, model, answers, side)
    served = []

    # sample at the clock edge, as the read gate does: read_mission is combinational and can
    # pulse for a delta cycle while registered inputs settle at the edge
    async def watch_reads():
        while True:
            await RisingEdge(dut.wclk)
            await ReadOnly()
            if int(dut.read_mission.value):
                served.append(get_sim_time("ns"))

    watcher = cocotb.start_soon(watch_reads())
    dut.supply_settled.value = 0
    step_ns = get_sim_time("ns")
    await pulse(dut, dut.supply_step)
    answers.move(None, case["vdd"])
    untracked = margins_text(answers.model, trained, part)

    # a read while the supply moves is kept
    await ClockCycles(dut.wclk, 100)
    await pulse(dut, dut.rd_cmd)
    await ClockCycles(dut.wclk, 4)
    waiting = await read_result(dut)
    if not waiting["step_wait"]:
        raise AssertionError("STATUS bit 24 is low after the supply step")
    updating = cocotb.start_soon(next_update(dut, case["settle_cycles"] + 4 * QUIET_CYCLES))
    await ClockCycles(dut.wclk, case["settle_cycles"])
    settled_ns = get_sim_time("ns")
    decisions = sum(side.decisions.values())
    dut.supply_settled.value = 1
    update = await updating
    if update is None:
        raise AssertionError("no update followed the settled supply")
    if sum(side.decisions.values()) == decisions:
        raise AssertionError("ZQ did not run again between the settled report and the update")
    quiet = round((update["began_ns"] - settled_ns) / WORD_NS)
    if update["began_ns"] < settled_ns or quiet < QUIET_CYCLES:
        raise AssertionError(f"the update began {quiet} cycles after the settled report, before the quiet time")

    # tracked, or retrained after a lost track
    if update["end"] == "done":
        result = await read_result(dut)
        check_tracked(model, answers, result, case["seed"], f"at {case['vdd']:g} V")
        outcome = f"tracked in {update['cycles']} cycles ({update['cycles'] * WORD_NS / 1000:.2f} us)"
        released_ns = update["ended_ns"]
    elif update["end"] == "lost":
        result, retrain_us = await retrained(dut, update["ended_ns"])
        check_retrained(model, answers, result, case["seed"], trained["trim_code"])
        outcome = (f"track lost after {update['cycles']} cycles, full training in {retrain_us:.1f} us")
        released_ns = update["ended_ns"] + retrain_us * 1000
    else:
        raise AssertionError(f"the update after the step timed out after {update['cycles']} cycles")
    await ClockCycles(dut.wclk, 40)
    watcher.cancel()
    note = (f"VDD {model.condition[1]:g} -> {case['vdd']:g} V, untracked {untracked}; {outcome}; "
            f"delay {trained['delay_code']} -> {result['delay_code']}, slip {result['slip']}, "
            f"{margins_text(answers.model, result, part)}")
    early = [round((time - update["ended_ns"]) / WORD_NS) for time in served if step_ns <= time < released_ns]
    if early:
        raise AssertionError(f"{len(early)} mission reads served before the codes were in place, at "
                             f"{early} cycles from the end of the update ({note})")
    if len(served) != 1:
        raise AssertionError(f"{len(served)} mission reads served after the update, where the kept read is one")
    result["note"] = f"{note}; reads held {(served[0] - step_ns) / 1000:.1f} us from the step"
    return result


def codes_now(dut):
    return (int(dut.delay_code.value), int(dut.vref_codes.value), int(dut.dcc_sgn.value),
            int(dut.dcc_mag.value), int(dut.pu_code.value), int(dut.pd_code.value))


async def case_update_in_read(dut, case, model, answers):
    """An update requested while a mission read is in its burst, and a second read given while
    the bus is held. The read in flight must keep its whole rd_en window, the update must start
    after it, no code may change while rd_en is high, and the kept read must be served after
    the update."""
    answers.read_slip = case.get("read_slip", 0)
    side = await start(dut, answers)
    await checked_bringup(dut, case, model, answers, side)
    answers.move(case["temp_c"])
    samples = []

    # sample each cycle once the clock edge has settled
    async def sample():
        while True:
            await RisingEdge(dut.wclk)
            await ReadOnly()
            samples.append((int(dut.rd_en.value), int(dut.read_mission.value), int(dut.update.value),
                            int(dut.update_done.value), codes_now(dut), int(dut.odt_en.value)))

    sampler = cocotb.start_soon(sample())
    await ClockCycles(dut.wclk, 2)
    await pulse(dut, dut.rd_cmd)
    await RisingEdge(dut.rd_en)
    await ClockCycles(dut.wclk, 2)
    updating = cocotb.start_soon(next_update(dut, 100))
    await pulse(dut, dut.track_req)
    await ClockCycles(dut.wclk, 3)
    held = int(dut.bus_hold.value)
    await pulse(dut, dut.rd_cmd)
    update = await updating
    await ClockCycles(dut.wclk, 40)
    sampler.cancel()
    if not held:
        raise AssertionError("bus_hold was low three cycles after the request")
    if update is None or update["end"] != "done":
        raise AssertionError(f"the update ended {update and update['end']}, not done")

    # the read in flight, the update after it, the kept read after the update
    rd_en = [item[0] for item in samples]
    reads = [k for k, item in enumerate(samples) if item[1]]
    start_at = next((k for k, item in enumerate(samples) if item[2]), None)
    done_at = next((k for k, item in enumerate(samples) if item[3]), None)
    windows = runs(rd_en)
    if start_at is None or done_at is None or len(reads) != 2 or not reads[0] < start_at < done_at < reads[1]:
        raise AssertionError(f"mission reads at cycles {reads}, update from {start_at} to {done_at}")
    first_start, first_length = windows[0]
    if first_length != 11 or first_start + first_length > start_at:
        raise AssertionError(f"the read in flight kept rd_en for {first_length} cycles from {first_start}, "
                             f"update at {start_at}")

    # codes held from the cycle before rd_en rises to its last cycle high; a change in the
    # cycle that rd_en falls, and while odt_en is still high, is counted apart
    changes = [k for k in range(1, len(samples)) if samples[k][4] != samples[k - 1][4]]
    during = [k for k in changes for start, length in windows if start <= k < start + length]
    if during:
        raise AssertionError(f"codes changed with rd_en high at cycles {during[:4]} (rd_en windows {windows[:6]})")
    falling = [k for k in changes if k > 0 and rd_en[k - 1]]
    terminated = [k for k in changes if samples[k][5]]
    result = await read_result(dut)
    result["note"] = (f"read at cycle {reads[0]} ({first_length} cycles of rd_en), update {start_at} to {done_at}, "
                      f"kept read at {reads[1]}, {len(changes)} code changes, none with rd_en high, "
                      f"{len(falling)} in the cycle rd_en falls, {len(terminated)} with odt_en high")
    return result


async def case_update_in_zq_pause(dut, case, model, answers):
    """Updates against a ZQ stop. A request given while vddq_changing is high waits until it has
    fallen. A ZQ stop that rises during an update restarts its sweep when it rises and when it
    falls. Both updates end with their codes in place, centred on the moved model."""
    answers.read_slip = case.get("read_slip", 0)
    side = await start(dut, answers)
    await checked_bringup(dut, case, model, answers, side)
    restarts = []

    async def count_restarts():
        while True:
            await RisingEdge(dut.restart)
            restarts.append(get_sim_time("ns"))

    counter = cocotb.start_soon(count_restarts())

    # a request in the stop waits for its end
    answers.move(case["temp_c"])
    dut.vddq_changing.value = 1
    await ClockCycles(dut.wclk, 10)
    updating = cocotb.start_soon(next_update(dut, case["pause_cycles"] + 200))
    await pulse(dut, dut.track_req)
    await ClockCycles(dut.wclk, case["pause_cycles"])
    if int(dut.bus_hold.value) or int(dut.training.tracking.value):
        raise AssertionError("the update started while vddq_changing was high")
    fell_ns = get_sim_time("ns")
    dut.vddq_changing.value = 0
    first = await updating
    if first is None or first["began_ns"] < fell_ns or first["end"] != "done":
        raise AssertionError(f"the update requested in the stop gave {first}")
    waited = round((first["began_ns"] - fell_ns) / WORD_NS)
    result = await read_result(dut)
    check_tracked(model, answers, result, case["seed"], f"after the stop at {case['temp_c']:g} C")

    # a stop in an update restarts its sweep
    moved = case["temp_c"] + case.get("second_step_c", 4.0)
    answers.move(moved)
    updating = cocotb.start_soon(next_update(dut, 100))
    await pulse(dut, dut.track_req)
    await ClockCycles(dut.wclk, 200)
    dut.vddq_changing.value = 1
    await ClockCycles(dut.wclk, 300)
    dut.vddq_changing.value = 0
    second = await updating
    counter.cancel()
    if second is None or second["end"] != "done":
        raise AssertionError(f"the update with a stop in it gave {second}")
    inside = [time for time in restarts if second["began_ns"] <= time <= second["ended_ns"]]
    if len(inside) != 2 or len(restarts) != 2:
        raise AssertionError(f"{len(inside)} restarts in the update and {len(restarts)} in all, where the stop's "
                             f"rise and fall make two")
    result = await read_result(dut)
    check_tracked(model, answers, result, case["seed"], f"after the restarts at {moved:g} C")
    result["note"] = (f"request in the stop began {waited} cycles after it fell and ended in {first['cycles']} "
                      f"cycles; stop in an update gave {len(inside)} restarts and it ended in {second['cycles']} "
                      f"cycles at delay {result['delay_code']}")
    return result


async def case_update_in_training(dut, case, model, answers):
    """track_req and a TRACK request during the bring-up's training. Neither may start an update,
    during the training or after it, and the training must complete as in normal."""
    answers.read_slip = case.get("read_slip", 0)
    side = await start(dut, answers)
    updates = []

    async def watch_updates():
        while True:
            await RisingEdge(dut.update)
            updates.append(get_sim_time("ns"))

    await wait_state(dut, (TRAIN,), step=5)
    await ClockCycles(dut.wclk, case.get("train_cycles", 1000))
    watcher = cocotb.start_soon(watch_updates())
    await pulse(dut, dut.track_req)
    await apb_write(dut, TRACK, 0b011)
    result = await checked_bringup(dut, case, model, answers, side)
    await ClockCycles(dut.wclk, 2000)
    watcher.cancel()
    if updates:
        raise AssertionError(f"{len(updates)} updates started after requests made in training")
    result["note"] = f"requests in training ignored, {result['note']}"
    return result


def unknown_outputs(dut):
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


async def case_reset_in_update(dut, case, model, answers):
    """rst_n pulled low in the middle of an update, then a new bring-up. No output may be X or Z
    from three cycles into reset to 440 cycles after it, and the bring-up must be normal on the
    moved model."""
    answers.read_slip = case.get("read_slip", 0)
    side = await start(dut, answers)
    await checked_bringup(dut, case, model, answers, side)
    answers.move(case["temp_c"])
    await pulse(dut, dut.track_req)
    if not await rises_within(dut.update, 100):
        raise AssertionError("no update followed track_req")
    await ClockCycles(dut.wclk, case.get("update_cycles", 300))
    if not int(dut.training.tracking.value):
        raise AssertionError("the update had ended before the reset")

    # reset for 20 cycles, long enough for a training read in flight to end
    dut.rst_n.value = 0
    unknown = []
    for cycle in range(20 + 440):
        if cycle == 20:
            dut.rst_n.value = 1
        await RisingEdge(dut.wclk)
        if cycle >= 3:
            unknown += [(cycle, name) for name in unknown_outputs(dut)]
    if unknown:
        raise AssertionError(f"{len(unknown)} unknown outputs after the reset, first {unknown[:4]}")
    result = await checked_bringup(dut, case, model, answers, side)
    result["note"] = f"no unknown output in 457 cycles, {result['note']}"
    return result


CASES = {"normal": case_normal, "duty": case_duty, "slip": case_slip, "zq_only": case_zq_only, "missing_rzq": case_missing_rzq, "zq_stop": case_zq_stop,
         "zq_stop_late": case_zq_stop_late, "zq_rerun": case_zq_rerun,
         "zq_stop_long": case_zq_stop_long, "vref_offset": case_vref_offset, "no_eye": case_no_eye,
         "phases": case_phases, "early_eye": case_early_eye, "zq_noise": case_zq_noise,
         "between_bursts": case_between_bursts,
         "loopback": case_loopback, "registers": case_registers, "crossing": case_crossing,
         "jump": case_jump, "vdd_step": case_vdd_step, "update_in_read": case_update_in_read,
         "update_in_zq_pause": case_update_in_zq_pause, "update_in_training": case_update_in_training,
         "reset_in_update": case_reset_in_update}


def read_record(answers, streams, vref, delay, trim, burst):
    """One training read for the trace: its codes, and whether each bit's burst came back whole."""
    pattern = link.TRAINING_PATTERN if burst == 0 else link.TRIM_PATTERN
    slip = answers.slip_at(delay, trim)
    passes = [0 <= slip < link.READ_SLIPS and list(streams[bit][slip:slip + link.TRAINING_BITS]) == list(pattern[bit])
              for bit in range(8)]
    return {"vref_codes": list(vref), "delay_code": delay, "trim_code": trim, "burst": burst, "passes": passes}


@cocotb.test()
async def run_case(dut):
    case = json.loads(os.environ["DQ_CASE"])
    model = load_model(case)
    answers = model.answers(case["seed"])
    answers.part_sigma = float(case.get("part_sigma", 0.0))
    if case.get("trace"):
        answers.trace = []
    result = await CASES[case["kind"]](dut, case, model, answers)
    Path(case["result"]).write_text(json.dumps(result) + "\n")
    if case.get("trace"):
        Path(case["trace"]).write_text(json.dumps(answers.trace) + "\n")
