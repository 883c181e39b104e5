"""Training of read_logic on the model for the transistor lane."""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RESULT = "lane_result.json"


# Plain Python side

def _run(mode, params_path, folder, read_delay_ps, reads):
    """Build read_logic, run the lane session in cocotb, and return its result."""
    from cocotb_tools.runner import get_results

    from ..model import params as model_params
    from .bench import build, cpu_seconds

    started = cpu_seconds()
    params_path = Path(params_path).resolve()
    model_params.load(params_path)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / RESULT
    if result_path.exists():
        result_path.unlink()
    request = {"mode": mode, "params": str(params_path), "read_delay_ps": float(read_delay_ps), "reads": reads,
               "result": str(result_path)}
    settings = folder / "lane_request.json"
    settings.write_text(json.dumps(request, indent=1))
    print(f"lane training: {mode} at {params_path.name}, read delay {read_delay_ps} ps, "
          f"{len(reads)} lane reads, in {folder}", flush=True)

    runner, sim = build(folder)
    results = folder / "lane_session.xml"
    if results.exists():
        results.unlink()
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    env = {"LOGICBENCH_CONFIG": str(settings)}
    print(f"lane training: running cocotb, log in {folder / 'lane_session.log'}", flush=True)
    try:
        runner.test(test_module="kouread.logic.tb", hdl_toplevel="read_logic", testcase="lane_session",
                    build_dir=sim, test_dir=folder, seed=1, results_xml=str(results), extra_env=env,
                    log_file=folder / "lane_session.log")
    except (Exception, SystemExit) as error:
        raise RuntimeError(f"the lane session stopped: {error!r}; see {folder / 'lane_session.log'}") from None
    total, failed = get_results(results)
    if total != 1 or failed or not result_path.is_file():
        raise RuntimeError(f"the lane session failed ({total} run, {failed} failed); see {folder / 'lane_session.log'}")
    result = json.loads(result_path.read_text())
    status = result["status"]
    if not result["train_done"]:
        raise RuntimeError(f"training failed with cause {result['fail_cause']} ({result['cause_name']}) at step "
                           f"{status['failed_step']}, DQ mask 0x{status['dq_failed']:02x}; see {result_path}")
    for entry in result["reads"]:
        if entry["gate_req_rise_ps"] is None:
            raise RuntimeError(f"the lane read at cycle {entry['cycle']} got no gate_req; see {result_path}")
        if entry["gate_meets_read"] != 0:
            raise RuntimeError(f"the gate of the lane read at cycle {entry['cycle']} met the burst of the read "
                               f"{entry['gate_meets_read']:+d} from it, so the read delay lies outside the gate's "
                               f"coarse range; see {result_path}")
    print(f"lane training: train_done {result['train_done']}, cause {result['fail_cause']}, codes {result['codes']}, "
          f"{cpu_seconds() - started:.1f} CPU s", flush=True)
    return result


def train(params_path, folder, read_delay_ps, lane_reads):
    """Train read_logic on the model at eight nominal DQ, then issue the lane's reads.

    lane_reads are clk cycles counted from the first free edge after training (`start_edge` in the
    result), at least 3 apart. The result is a plain dict (also written to folder/lane_result.json):
    train_done, fail_cause, the codes, phy_rst's bring-up width, and for each lane read its rd_cmd
    edge, the gate_req rise and fall after that edge, the bits sent and the model's words with their
    times after that edge. Raises RuntimeError on any failure to run.
    """
    cycles = [int(cycle) for cycle in lane_reads]
    if not cycles:
        raise ValueError("the lane needs at least one read")
    return _run("train", params_path, folder, read_delay_ps, [{"cycle": cycle} for cycle in cycles])


def replay(params_path, folder, read_delay_ps, words):
    """Train as train() does, then drive the lane's words into the logic and return rd_data per read.

    words holds one entry per lane read: {"cycle": c, "words": [{"q": byte, "fw": 0 or 1, "q_ps",
    "wstb_rise_ps", "wstb_fall_ps"}, ...]}, the times after the read's rd_cmd edge. The byte is DQ 0,
    from the transistor lane, and the wstb and q times are its own; DQ 1 to 7 take the model's words
    of the same read. Returns the result dict with rd_data (hex, one entry per rd_valid in order)
    and each read's per-DQ words.
    """
    reads = []
    for entry in words:
        if "cycle" not in entry or "words" not in entry:
            raise ValueError(f"a lane read needs a cycle and its words: {entry!r}")
        for word in entry["words"]:
            missing = {"q", "fw", "q_ps", "wstb_rise_ps", "wstb_fall_ps"} - set(word)
            if missing:
                raise ValueError(f"a word lacks {sorted(missing)}: {word!r}")
            if not 0 <= int(word["q"]) <= 0xFF:
                raise ValueError(f"q must be one byte (DQ 0): {word!r}")
        reads.append({"cycle": int(entry["cycle"]), "words": entry["words"]})
    if not reads:
        raise ValueError("the lane needs at least one read")
    return _run("replay", params_path, folder, read_delay_ps, reads)


# cocotb side

async def lane_session(dut, request):
    import numpy as np

    from ..model import params as model_params
    from ..model.link import DQ_COUNT, Link, Word
    from .harness import CAUSES, CLK_PS, rd_data_rows, status_fields, word_of
    from .sim import Harness

    log = dut._log.info
    params = model_params.load(request["params"])
    link = Link(params, skew_ps=[0.0] * DQ_COUNT, offset_mv=[0.0] * DQ_COUNT, seed=1)
    harness = Harness(dut, link, request["read_delay_ps"], log=log)
    lane = {entry["cycle"]: entry for entry in request["reads"]}

    # Put the transistor lane's DQ 0 and timing on the words of the lane reads
    def transistor_words(read, burst):
        entry = lane_reads.get(read.index)
        if entry is None:
            return burst.words
        driven = []
        for index, word in enumerate(entry["words"]):
            model = burst.words[index].q if index < len(burst.words) else (0,) * DQ_COUNT
            q = (int(word["q"]),) + tuple(model[1:])
            start = read.edge_ps
            driven.append(Word(q_ps=start + word["q_ps"], wstb_rise_ps=start + word["wstb_rise_ps"],
                               wstb_fall_ps=start + word["wstb_fall_ps"], fw=int(word["fw"]), q=q,
                               fw_ps=start + word["q_ps"]))
        return driven

    lane_reads = {}
    await harness.start()
    reset_release = harness.reset_release
    bring_up = harness.phy_rst_spans[0] if harness.phy_rst_spans else None
    status = await harness.train()
    found = await harness.codes()
    log(f"trained: {status}, {found}")

    # Issue the lane's reads after training
    first_read = len(harness.reads)
    if request["mode"] == "replay":
        for offset, cycle in enumerate(sorted(lane)):
            lane_reads[first_read + offset] = lane[cycle]
        harness.word_source = transistor_words
    base, reads, words = await harness.issue_at(sorted(lane), "prbs")

    out = []
    for read in reads:
        entry = {"cycle": int(round(read.edge_ps / CLK_PS)) - base, "rd_cmd_ps": read.edge_ps,
                 "bits": read.bits.tolist()}

        # The gate_req that the logic timed from this read's rd_cmd, and the burst it met
        rise = read.edge_ps + found["coarse"] * CLK_PS
        gates = [trial for trial in harness.trials if trial.rise_ps == rise]
        entry["gate_req_rise_ps"] = gates[0].rise_ps - read.edge_ps if gates else None
        entry["gate_req_fall_ps"] = gates[0].fall_ps - read.edge_ps if gates else None
        entry["gate_meets_read"] = gates[0].read - read.index if gates else None

        # The words of this read's burst, from whichever gate met it
        met = [trial for trial in harness.trials if trial.read == read.index]
        entry["gates_on_burst"] = len(met)
        entry["words"] = []
        for trial in met:
            entry["gate_open_ps"] = None if trial.open_ps is None else trial.open_ps - read.edge_ps
            entry["words"] += [{"q": list(word.q), "fw": word.fw, "q_ps": word.q_ps - read.edge_ps,
                                "fw_ps": word.fw_ps - read.edge_ps, "wstb_rise_ps": word.wstb_rise_ps - read.edge_ps,
                                "wstb_fall_ps": word.wstb_fall_ps - read.edge_ps}
                               for word in trial.extra["words"]]
            entry["driven_dq0"] = [int(word.q[0]) for word in trial.extra["driven"]]
        out.append(entry)

    result = {
        "mode": request["mode"], "params": request["params"], "corner": params.corner.name,
        "read_delay_ps": request["read_delay_ps"], "train_done": bool(status["done"]),
        "train_fail": bool(status["fail"]), "fail_cause": status["cause"], "cause_name": CAUSES[status["cause"]],
        "status": status,
        "codes": {"strobe": found["strobe"], "gate_code": found["gate_code"], "coarse": found["coarse"],
                  "vref": found["vref"], "deskew": found["deskew"], "rotation": found["rotation"],
                  "window": found["window"], "offset": found["offset"], "period": found["period"],
                  "backoff": found["backoff"]},
        "phy_rst_bringup_cycles": None if bring_up is None or bring_up[1] is None else bring_up[1] - reset_release,
        "phy_rst_spans": harness.phy_rst_spans,
        "rst_n_release_cycle": reset_release,
        "start_edge": base,
        "training_reads": first_read,
        "reads": out,
        "rd_data": [f"{value:064x}" for value in words],
        "rd_data_dq": [[f"{word_of(row):08x}" for row in rd_data_rows(value)] for value in words],
        "sim_us": round(harness.now() / 1e6, 2),
        "harness_errors": harness.errors,
    }
    Path(request["result"]).write_text(json.dumps(result, indent=1, default=lambda value: value.tolist()
                                                  if isinstance(value, np.ndarray) else int(value)))
    assert not harness.errors, harness.errors
    assert status_fields(await harness.read("STATUS"))["busy"] == 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="the corner's model parameter file")
    parser.add_argument("--folder", required=True, help="run folder")
    parser.add_argument("--read-delay", type=float, required=True, help="rd_cmd edge to preamble, ps")
    parser.add_argument("--reads", default="0,3,6,9", help="lane read cycles after training")
    parser.add_argument("--replay", help="JSON file of the lane's words to drive instead of the model's on DQ 0")
    args = parser.parse_args(argv)
    try:
        if args.replay:
            result = replay(args.params, args.folder, args.read_delay, json.loads(Path(args.replay).read_text()))
        else:
            result = train(args.params, args.folder, args.read_delay, [int(c) for c in args.reads.split(",")])
    except (RuntimeError, ValueError, OSError) as error:
        print(f"lane training: {error}")
        return 1
    for entry in result["reads"]:
        print(f"lane training: read at cycle {entry['cycle']}: gate_req {entry.get('gate_req_rise_ps')} to "
              f"{entry.get('gate_req_fall_ps')} ps after rd_cmd, {len(entry.get('words', []))} words")
    print(f"lane training: {len(result['rd_data'])} rd_data words, result in {Path(args.folder) / RESULT}")
    return 0 if result["train_done"] else 1


if __name__ == "__main__":
    sys.exit(main())
