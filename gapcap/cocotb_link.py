"""cocotb test: gapcap_ctrl (Verilator) trains its lane against a link model.

The case comes from a JSON file named by $GAPCAP_LINK_CONFIG (written by gapcap.training):
params (ModelParams JSON), route, model ("module:Class" or "path/file.py:Class"), seed,
offset_mv [even, odd], dead, latency_bits, sideband_cycles, rx_phase_ns, max_cycles,
reset_cycles (clk125 cycles of reset at the start), restart_at (clk125 cycle of a reset in the
middle of training, or null), restart_hold, route_long (the static route strap route_long_i,
0 or 1, held from t = 0: it selects the route's presets as the registers' reset codes), writes
(register writes [[addr, value], ...] made one a clk125 cycle right after every reset release; a
write of 1 to CTRL (0x00) restarts the sequencer), post_cycles (clk125 cycles of data after
done_o, 0 for none), out (the result JSON).

Clocks: clk125_i 8 ns and clk250_i 4 ns with rising edges together (both start high at t = 0),
clk250rx_i 4 ns starting rx_phase_ns later. At every clk250 falling edge the bench takes tx_d_o
(d0 first) and hands the 8 bits to the model's run(); the 4 even and 4 odd decisions it returns
are driven on rx_qe_i / rx_qo_i at the next clk250rx falling edge (mid-cycle), so the logic
samples them at the following clk250rx rising edge. Once a clk125 cycle the bench reads the
codes: cs_o, gm_o, idle_o (the far transmitter's) reach the model through a sideband of
sideband_cycles clk125 cycles; the shared phase code cpi_o (the far transmitter's phase
interpolator's, binary) through the same sideband and the transmit die's code register
(rtl/clkpi_code.sv: CPI_REG_CYCLES more cycles, its synchroniser and its line register at a
clk125 of the transmit die), so sideband_cycles + CPI_REG_CYCLES cycles in all; rl_o, trim_e_o,
trim_o_o and clkbuf's fine code (its thermometer lines dt_o, read by therm_code) reach it at once
(same die). Both clock codes reach the model through set_rx_codes(rl, trim_e, trim_o, dly=dly,
cdly=cdly).

The run stops at done_o or fail_o (after the last reset release) or after max_cycles clk125
cycles, which is reported as status "timeout" (a failure). With post_cycles > 0 a run that ends
in done_o goes on for post_cycles more cycles at the trained codes (one received word a cycle):
the checker's ERR_CNT is read at done (checker_errors, the final check's count), cleared, and
read again at the end (post_errors: bit errors after training; post_lock: the lock flag then).
Every change of the clock codes' outputs (the logic's ports) is noted (delay_steps: cycle, cdly,
dly), and the cycles at which rst_ni was pulled low in the middle (reset_at).
The checker's count lags its other outputs by CHK_COUNT_LAG cycles (rtl/prbs7_chk.sv: a word's
error bits, their popcount and the add are registered one after another) and the clear drops the
words in flight, so the run goes on CHK_COUNT_LAG cycles past the post_cycles words before the
count is read: post_errors then counts exactly the post_cycles words from the clearing word on.
"""
from __future__ import annotations

import importlib
import importlib.util
import json
import os
import time
from collections import deque
from pathlib import Path

import numpy as np

# step codes (STATUS bits 3:0) and reasons (bits 10:8), as in rtl/seq.sv (the sequencer's top)
STEPS = ["START", "IDLE_CAL", "ALIGN", "PHASE", "SEARCH", "REPHASE", "CHECK", "DONE", "FAIL",
         "MANUAL", "step 10", "step 11", "step 12", "step 13", "step 14", "step 15"]
REASONS = ["none", "offset beyond trim range", "no lock", "no code error-free", "errors in check",
           "time-out", "no eye edge", "reason 7"]
# register addresses (the register map in the logic's design note)
# the register port's read latency in clk125 cycles (rtl/regs.sv: the address and the read data
# are registered; the register map in the logic's design note states it): an address driven
# before a clk125 edge is read from READ_LATENCY edges on
READ_LATENCY = 2
# clk125 cycles by which the checker's error count lags its word outputs (rtl/prbs7_chk.sv)
CHK_COUNT_LAG = 2
ADDR_STATUS, ADDR_RES_CODES, ADDR_RES_TRIM, ADDR_RES_SCORE, ADDR_ERR_CNT, ADDR_SLIP = \
    0x01, 0x11, 0x12, 0x13, 0x14, 0x15
ADDR_RES_PHASE, ADDR_PHASE_MAP, ADDR_PHASE_MAP_HI, ADDR_OUT_CDLY = 0x1B, 0x1C, 0x1E, 0x1F
ADDR_PHASE_MAP_2, ADDR_PHASE_MAP_3 = 0x20, 0x21
RESET_TX_CODES = (8, 4, 1)   # cs, gm, idle on the outputs in reset (seq.sv; idle: the far driver off)
# trim_e, trim_o, dly, cdly at reset (seq.sv, codestep.sv); rl is the strapped route's
RESET_RX_TRIMS_DLY = (0, 0, 10, 16)
N_CDLY = 64                  # the shared phase codes (clkpi's, cpi_o[5:0])
# clk125 cycles from the sideband's end to clkpi's lines: clkpi_code's three synchroniser stages
# and its line register at the transmit die's clk125 (rtl/clkpi_code.sv)
CPI_REG_CYCLES = 4
PHASE_RULES = ["none", "between two zones", "one zone + N_half", "one zone - N_half"]


def takes_dly(model_cls, name: str = "dly") -> bool:
    """Whether the model's set_rx_codes takes the keyword name (dly: clkbuf's fine code;
    cdly: the shared phase code)."""
    import inspect
    try:
        sig = inspect.signature(model_cls.set_rx_codes)
    except (AttributeError, TypeError, ValueError):
        return False
    return name in sig.parameters or any(
        p.kind is inspect.Parameter.VAR_KEYWORD for p in sig.parameters.values())


def takes_delay_codes(model_cls) -> bool:
    """Whether the model's set_rx_codes takes both delay codes, dly and cdly."""
    return takes_dly(model_cls, "dly") and takes_dly(model_cls, "cdly")


THERM_BITS = 20      # clkbuf's fine-code lines dt1..dt20: gapcap_ctrl's dt_o


def therm_code(value: int) -> int:
    """The fine code that clkbuf's thermometer lines carry: k for bits 0..k-1 set and the rest
    clear (dt_o, bit k - 1 = dt<k>); anything else (a gap, a line set above a clear one, a bit
    past 20) is a ValueError, never a code."""
    v = int(value)
    if v < 0 or v >> THERM_BITS:
        raise ValueError(f"dt_o = {v:#x} does not fit the {THERM_BITS} lines")
    k = v.bit_length()
    if v != (1 << k) - 1:
        raise ValueError(f"dt_o = {v:#x} is not a thermometer code (a line set above a clear one)")
    return k


def decode_res_phase(res_phase: int, phase_map: int) -> dict:
    """RES_PHASE (0x1B: cdly 5:0, rule 7:6, candidate 9:8, check flag 10, zones 14:11) and the
    64-bit phase map (PHASE_MAP_3 << 48 | PHASE_MAP_2 << 32 | PHASE_MAP_HI << 16 | PHASE_MAP):
    the last phase step's choice of the shared phase code, its rule, the candidate taken, the
    check flag, the closed zones seen and every error-free code of the scan."""
    return {"cdly": res_phase & 0x3F, "rule": PHASE_RULES[(res_phase >> 6) & 3],
            "cand": (res_phase >> 8) & 3, "check_failed": bool(res_phase >> 10 & 1),
            "zones": (res_phase >> 11) & 0xF,
            "error_free": [k for k in range(N_CDLY) if phase_map >> k & 1]}


def decode_status(st: int) -> dict:
    """The fields of the STATUS register (0x01)."""
    return {"step": STEPS[st & 0xF], "fail_step": STEPS[(st >> 4) & 0xF],
            "reason": REASONS[(st >> 8) & 7], "done": bool(st >> 11 & 1), "fail": bool(st >> 12 & 1),
            "lock": bool(st >> 13 & 1), "cal_fail_even": bool(st >> 14 & 1),
            "cal_fail_odd": bool(st >> 15 & 1)}


def load_class(spec: str):
    """The class named by "package.module:Class" or "path/to/file.py:Class"."""
    if ":" not in spec:
        raise ValueError(f"model {spec!r} must be given as module:Class")
    mod_name, cls_name = spec.rsplit(":", 1)
    if mod_name.endswith(".py"):
        path = Path(mod_name)
        if not path.is_file():
            raise ValueError(f"model file {path} is missing")
        s = importlib.util.spec_from_file_location(path.stem, path)
        mod = importlib.util.module_from_spec(s)
        s.loader.exec_module(mod)
    else:
        mod = importlib.import_module(mod_name)
    if not hasattr(mod, cls_name):
        raise ValueError(f"model module {mod_name} has no class {cls_name}")
    return getattr(mod, cls_name)


def _bits8() -> list[np.ndarray]:
    return [np.array([(v >> i) & 1 for i in range(8)], dtype=np.uint8) for v in range(256)]


def _pack4(q: np.ndarray) -> int:
    return int(q[0]) | int(q[1]) << 1 | int(q[2]) << 2 | int(q[3]) << 3


try:
    import cocotb
    from cocotb.clock import Clock
    from cocotb.triggers import FallingEdge, RisingEdge, Timer
except ImportError:      # the module is also imported outside a simulator (load_class, names)
    cocotb = None

if cocotb is not None:

    @cocotb.test()
    async def link_training(dut):
        """Train gapcap_ctrl against the link model of the case in $GAPCAP_LINK_CONFIG."""
        from gapcap.params import ModelParams

        wall0 = time.time()
        cfg = json.loads(Path(os.environ["GAPCAP_LINK_CONFIG"]).read_text())
        params = ModelParams.from_json(Path(cfg["params"]))
        model_cls = load_class(cfg["model"])
        if not takes_delay_codes(model_cls):
            raise ValueError(f"model {cfg['model']}: set_rx_codes takes no dly or no cdly keyword, "
                             f"so the logic's delay codes cannot reach it")
        model = model_cls(params, cfg["route"], seed=int(cfg["seed"]),
                          offset_mv=tuple(cfg["offset_mv"]), dead=bool(cfg["dead"]),
                          latency_bits=int(cfg["latency_bits"]))
        sideband = int(cfg["sideband_cycles"])
        max_cycles = int(cfg["max_cycles"])
        reset_cycles = int(cfg["reset_cycles"])
        restart_at = cfg.get("restart_at")
        restart_hold = int(cfg.get("restart_hold", 10))
        post_cycles = int(cfg.get("post_cycles", 0))
        post_end = None             # the cycle the run after training ends
        done_cycle = None
        check_errors = None
        bits8 = _bits8()
        writes = [(int(a), int(v)) for a, v in cfg.get("writes", [])]
        n_written = 0

        route_long = int(cfg.get("route_long", cfg["route"] == "long"))
        if route_long not in (0, 1):
            raise ValueError(f"route_long = {route_long} must be 0 or 1")
        from gapcap.codes import REG_PRESETS
        dut.route_long_i.value = route_long
        dut.rst_ni.value = 0
        dut.reg_we_i.value = 0
        dut.reg_addr_i.value = ADDR_STATUS
        dut.reg_wdata_i.value = 0
        dut.rx_qe_i.value = 0
        dut.rx_qo_i.value = 0
        Clock(dut.clk125_i, 8, unit="ns").start()
        Clock(dut.clk250_i, 4, unit="ns").start()
        rx_queue: deque = deque()
        # the handles and edge triggers, looked up once (the loop runs twice every 8 ns)
        rx_qe, rx_qo, rst_n = dut.rx_qe_i, dut.rx_qo_i, dut.rst_ni
        reg_we, reg_addr, reg_wdata, reg_rdata = dut.reg_we_i, dut.reg_addr_i, dut.reg_wdata_i, dut.reg_rdata_o
        cs_o, gm_o, idle_o, rl_o = dut.cs_o, dut.gm_o, dut.idle_o, dut.rl_o
        trim_e_o, trim_o_o, dt_o, tx_d_o = dut.trim_e_o, dut.trim_o_o, dut.dt_o, dut.tx_d_o
        cpi_o = dut.cpi_o
        step_o, score_o, score_n_o, done_o, fail_o = (dut.step_o, dut.score_o, dut.score_n_o,
                                                      dut.done_o, dut.fail_o)
        tx_edge = FallingEdge(dut.clk250_i)

        async def rx_clock_and_drive():
            phase_ps = round(float(cfg["rx_phase_ns"]) * 1000)
            if phase_ps > 0:
                await Timer(phase_ps, unit="ps")
            Clock(dut.clk250rx_i, 4, unit="ns").start()
            rx_edge = FallingEdge(dut.clk250rx_i)
            while True:
                await rx_edge
                if rx_queue:
                    qe, qo = rx_queue.popleft()
                    rx_qe.value = qe
                    rx_qo.value = qo

        cocotb.start_soon(rx_clock_and_drive())

        tx_pipe = deque([RESET_TX_CODES] * sideband)
        tx_seen = RESET_TX_CODES
        model.set_tx_codes(*tx_seen)
        # the shared phase code's way to the far die: the sideband, then clkpi_code
        cpi_pipe = deque([RESET_RX_TRIMS_DLY[3]] * (max(sideband, 0) + CPI_REG_CYCLES))
        rx_seen = (REG_PRESETS["long" if route_long else "short"].rl_code, *RESET_RX_TRIMS_DLY)
        out_seen = rx_seen
        model.set_rx_codes(*rx_seen[:3], dly=rx_seen[3], cdly=rx_seen[4])
        trace = []
        n250 = 0
        cycle = 0
        release_cycle = reset_cycles
        last_score_n = None
        last_step = None
        last_dly = None
        steps = []                 # (cycle, cdly, dly) at every change of a delay code's output
        reset_at = []              # cycles at which rst_ni was pulled low in the middle
        prev_codes = RESET_TX_CODES
        status = "timeout"
        in_reset = True
        resets = 0
        while True:
            await tx_edge
            n250 += 1
            if n250 % 2 == 0:
                cycle += 1
                # reset control: at the start, and once in the middle when asked
                if in_reset and cycle >= release_cycle:
                    rst_n.value = 1
                    in_reset = False
                    resets += 1
                # register writes after every release (3 cycles for the reset synchroniser; a
                # reset clears the registers); driven 2 ns before the clk125 edge that takes
                # them, one a cycle
                k = cycle - (release_cycle + 3)
                if not in_reset and 0 <= k < len(writes):
                    reg_addr.value = writes[k][0]
                    reg_wdata.value = writes[k][1]
                    reg_we.value = 1
                    n_written += 1
                elif k == len(writes):
                    reg_we.value = 0
                    reg_addr.value = ADDR_STATUS
                elif (not in_reset and restart_at is not None and resets == 1
                      and cycle == int(restart_at)):
                    rst_n.value = 0
                    in_reset = True
                    reset_at.append(cycle)
                    release_cycle = cycle + restart_hold
                tx_codes = (int(cs_o.value), int(gm_o.value), int(idle_o.value))
                tx_pipe.append(tx_codes)
                far = tx_pipe.popleft() if sideband > 0 else tx_codes
                if far != tx_seen:
                    model.set_tx_codes(*far)
                    tx_seen = far
                # the codes on the logic's ports; the model takes the shared one after its way
                out_codes = (int(rl_o.value), int(trim_e_o.value), int(trim_o_o.value),
                             therm_code(int(dt_o.value)), int(cpi_o.value))
                if out_codes[3:] != out_seen[3:]:
                    steps.append((cycle, out_codes[4], out_codes[3]))
                out_seen = out_codes
                cpi_pipe.append(out_codes[4])
                rx_codes = (*out_codes[:4], cpi_pipe.popleft())
                if rx_codes != rx_seen:
                    model.set_rx_codes(*rx_codes[:3], dly=rx_codes[3], cdly=rx_codes[4])
                    rx_seen = rx_codes
                step = int(step_o.value)
                score_n = int(score_n_o.value)
                dly = out_codes[4], out_codes[3]
                if score_n != last_score_n or step != last_step or dly != last_dly:
                    # a new score belongs to the codes of the cycle before (the sequencer moves
                    # to the next candidate's codes at the same edge)
                    t_us = (cycle - release_cycle) * 8e-3
                    cs_gm = prev_codes if score_n != last_score_n else tx_codes
                    trace.append({"t_us": round(t_us, 3), "cycle": cycle, "step": STEPS[step],
                                  "cs": cs_gm[0], "gm": cs_gm[1], "cdly": dly[0], "dly": dly[1],
                                  "score": int(score_o.value), "scored": score_n})
                    last_score_n, last_step, last_dly = score_n, step, dly
                prev_codes = tx_codes
                if post_end is not None:
                    if cycle == done_cycle + 1:
                        reg_we.value = 0              # the clear was taken
                    if cycle == done_cycle + READ_LATENCY:
                        # ERR_CNT as the read port took it, before the clear reached the
                        # checker (the clear needs as many edges as the read)
                        check_errors = int(reg_rdata.value)
                        reg_addr.value = ADDR_STATUS
                    if not int(done_o.value):
                        status = "fail"                     # left DONE after training
                        break
                    if cycle >= post_end:
                        break
                elif not in_reset:
                    if int(done_o.value):
                        status = "done"
                        done_cycle = cycle
                        if post_cycles <= 0:
                            break
                        # the final check's count, read READ_LATENCY edges on; the clear
                        # written at the next edge
                        reg_addr.value = ADDR_ERR_CNT
                        reg_we.value = 1
                        reg_wdata.value = 0
                        post_end = cycle + post_cycles + CHK_COUNT_LAG
                    elif int(fail_o.value):
                        status = "fail"
                        break
                if cycle >= max_cycles and post_end is None:
                    status = "timeout"
                    break
            tx = int(tx_d_o.value)
            even, odd = model.run(bits8[tx])
            rx_queue.append((_pack4(even), _pack4(odd)))

        # the link keeps running while the results are read (each read takes READ_LATENCY
        # clk125 cycles, and a receive stream that stopped would count errors in the checker):
        # the words of the last cycle, then every cycle on
        def feed_link():
            even, odd = model.run(bits8[int(tx_d_o.value)])
            rx_queue.append((_pack4(even), _pack4(odd)))

        async def keep_link():
            while True:
                await tx_edge
                feed_link()

        feed_link()
        cocotb.start_soon(keep_link())

        async def read(addr: int) -> int:
            # registered read port: the address is taken at a clk125 edge and the register's
            # value is on reg_rdata_o READ_LATENCY edges on
            dut.reg_addr_i.value = addr
            for _ in range(READ_LATENCY):
                await RisingEdge(dut.clk125_i)
            await Timer(1, unit="ns")
            return int(dut.reg_rdata_o.value)

        st = await read(ADDR_STATUS)
        res_codes = await read(ADDR_RES_CODES)
        res_trim = await read(ADDR_RES_TRIM)
        res_score = await read(ADDR_RES_SCORE)
        err_cnt = await read(ADDR_ERR_CNT)
        slip = await read(ADDR_SLIP)
        res_phase = await read(ADDR_RES_PHASE)
        phase_map = (await read(ADDR_PHASE_MAP) | await read(ADDR_PHASE_MAP_HI) << 16
                     | await read(ADDR_PHASE_MAP_2) << 32 | await read(ADDR_PHASE_MAP_3) << 48)
        out_cdly = await read(ADDR_OUT_CDLY)
        sd = decode_status(st)
        end_cycle = done_cycle if done_cycle is not None else cycle
        result = {
            "case": cfg.get("case", ""),
            "route": cfg["route"],
            "route_long": route_long,
            "model": cfg["model"],
            "status": status,
            "step": sd["step"],
            "fail_step": sd["fail_step"] if status == "fail" else None,
            "reason": sd["reason"] if status == "fail" else None,
            "cal_fail_even": sd["cal_fail_even"],
            "cal_fail_odd": sd["cal_fail_odd"],
            "training_us": round((end_cycle - release_cycle) * 8e-3, 3),
            "cycles_run": cycle,
            "cycles_since_release": end_cycle - release_cycle,
            "resets": resets,
            "writes": n_written,
            "codes": {"cs": res_codes & 0xF, "gm": (res_codes >> 4) & 7,
                      "rl": (res_codes >> 7) & 7, "trim_e": res_trim & 0x3F,
                      "trim_o": (res_trim >> 6) & 0x3F, "dly": (res_codes >> 10) & 0x1F,
                      "cdly": res_phase & 0x3F},
            "outputs": {"cs": int(dut.cs_o.value), "gm": int(dut.gm_o.value),
                        "idle": int(dut.idle_o.value), "rl": int(dut.rl_o.value),
                        "trim_e": int(dut.trim_e_o.value), "trim_o": int(dut.trim_o_o.value),
                        "dly": therm_code(int(dut.dt_o.value)), "cdly": int(dut.cpi_o.value)},
            # OUT_CDLY: the shared code on the output, the code it moves toward, still stepping
            "out_cdly": {"cdly": out_cdly & 0x3F, "target": (out_cdly >> 6) & 0x3F,
                         "stepping": bool(out_cdly >> 15 & 1)},
            # the last phase step: its choice, rule, candidate, zones and every error-free code
            "phase": decode_res_phase(res_phase, phase_map),
            # every change of the clock codes' outputs: [cycle, cdly, dly]; rst_ni's assertions
            "delay_steps": [list(x) for x in steps],
            "reset_at": reset_at,
            "best_span": res_score & 0x7F,
            "last_score": (res_score >> 8) & 0x7F,
            "checker_errors": err_cnt if check_errors is None else check_errors,
            "post_cycles": (cycle - done_cycle - CHK_COUNT_LAG) if post_end is not None else 0,
            "post_errors": err_cnt if post_end is not None else None,
            "post_lock": sd["lock"] if post_end is not None else None,
            "slip": slip & 0x1F,
            "overflow": bool(slip >> 15 & 1),
            "wall_s": round(time.time() - wall0, 2),
            "trace": trace,
        }
        Path(cfg["out"]).write_text(json.dumps(result, indent=1) + "\n")
        dut._log.info("case %s: %s %s after %.1f us (%d cycles)", cfg.get("case", ""), status,
                      result["reason"] or "", result["training_us"], cycle)
