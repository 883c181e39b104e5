# Strobe gate and gate delay testbenches
import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NOTICE = "* Written by cellgen/gate_benches.py; edit the generator, not this file"
EDGE = 0.012
HALF = 0.0625
SLOT = 6.0
FIRST = 1.0
MID = "{vdd/2}"
HIGH = "{vdd}"

# Strobe toggle times (ns) in the idle before and after burst 2
TOGGLES_BEFORE = [6.31, 6.52, 6.58, 6.83, 7.07, 7.12, 7.36, 7.61, 7.69, 7.88]
TOGGLES_AFTER = [10.71, 10.78, 10.86, 11.03, 11.09, 11.31, 11.42, 11.47, 11.72, 11.95, 12.04, 12.11, 12.29,
                 12.36, 12.53, 12.69, 12.74, 12.97, 13.05, 13.22, 13.48, 13.55, 13.81, 13.90, 14.12, 14.37, 14.44,
                 14.63, 14.86, 14.95, 15.18, 15.42]


def junction(fins):
    return f"asej={{aj({fins})}} adej={{aj({fins})}} psej={{pj({fins})}} pdej={{pj({fins})}}"


def inverter(name, out, net_in, fins=2):
    return [f"Np{name} {out} {net_in} vdd vdd pmos_lvt l=20n nfin={fins} {junction(fins)}",
            f"Nn{name} {out} {net_in} 0 0 nmos_lvt l=20n nfin={fins} {junction(fins)}"]


def pwl(points, digits):
    return " ".join(f"{time:.{digits}f}n {value}" for time, value in points)


def pulses(starts, width):
    points = [(0, 0)]
    for start in starts:
        points += [(start, 0), (start + EDGE, HIGH), (start + width, HIGH), (start + width + EDGE, 0)]
    return points


def toggle(points, times, level):
    for time in times:
        following = 0 if level == HIGH else HIGH
        points += [(time, level), (time + EDGE, following)]
        level = following
    return level


def dqs_gate_bench():
    # Build the strobe: mid-rail idle, burst 1, mid-rail idle, toggling idle, burst 2, toggling idle
    strobe = [(0, MID)]
    closes = []
    for number, start in enumerate([2.0, 8.0]):
        if number == 1:
            strobe += [(6.2, MID), (6.2 + EDGE, 0)]
            level = toggle(strobe, TOGGLES_BEFORE, 0)
            strobe += [(start - 0.05, level), (start - 0.05 + EDGE, 0)]
        else:
            strobe += [(start - 0.05, MID), (start - 0.05 + EDGE, 0)]
        preamble_end = start + 0.5
        for cycle in range(16):
            rise = preamble_end + cycle * 2 * HALF
            strobe += [(rise, 0), (rise + EDGE, HIGH), (rise + HALF, HIGH), (rise + HALF + EDGE, 0)]
        last_fall = preamble_end + 15 * 2 * HALF + HALF
        closes.append(last_fall + 0.1)
        idle = last_fall + HALF + 0.125
        if number == 0:
            strobe += [(idle, 0), (idle + EDGE, MID)]
        else:
            toggle(strobe, TOGGLES_AFTER, 0)
    closes.append(12.9)

    lines = ["* Strobe gate testbench", NOTICE, "", "Vdd vdd 0 {vdd}", ""]

    # Drive the gate
    lines.append("* Strobe from the receiver, with a mid-rail or toggling idle")
    lines.append(f"Vstrobe strobe_source 0 pwl({pwl(strobe, 4)})")
    lines.append("Rstrobe strobe_source strobe 100")
    lines.append("")
    lines.append("* Read requests on the 2 ns grid, the third one only to check that close holds")
    lines.append(f"Vrequest request_source 0 pwl({pwl(pulses([2.0, 8.0, 12.0], 2.0), 4)})")
    lines.append("Rrequest request_source request_a 100")
    lines += inverter("r1", "request_b", "request_a") + inverter("r2", "request", "request_b")
    lines.append("")
    lines.append("* Gate delay at code 1")
    lines.append("Rcode0 vdd code0 100")
    lines.append("Rcode1 0 code1 100")
    lines.append("Rcode2 0 code2 100")
    lines.append("Rcode3 0 code3 100")
    lines.append("Xdelay request code3 code2 code1 code0 gate_en vdd 0 gate_delay")
    lines.append("")
    lines.append("* Close 100 ps after the 16th falling edge, then once while gate_en is high")
    lines.append(f"Vclose close_source 0 pwl({pwl(pulses(closes, 0.05), 4)})")
    lines.append("Rclose close_source close_a 100")
    lines += inverter("c1", "close_b", "close_a") + inverter("c2", "close", "close_b")
    lines.append("")
    lines.append("* Reset at power-up and between bursts")
    reset = [(0, HIGH), (1.0, HIGH), (1.0 + EDGE, 0), (5.5, 0), (5.5 + EDGE, HIGH), (6.0, HIGH), (6.0 + EDGE, 0)]
    lines.append(f"Vreset reset_source 0 pwl({pwl(reset, 4)})")
    lines.append("Rreset reset_source reset_a 100")
    lines += inverter("s1", "reset_b", "reset_a") + inverter("s2", "reset", "reset_b")
    lines.append("")
    lines.append("Xgate strobe gate_en close reset out open vdd 0 dqs_gate")
    lines.append("")

    # Load the outputs
    lines.append("* Loads: the strobe delay line input and the divider reset")
    lines += [f"Nload_p1 vdd out vdd vdd pmos_lvt l=20n nfin=4 {junction(4)}",
              f"Nload_n1 0 out 0 0 nmos_lvt l=20n nfin=4 {junction(4)}",
              f"Nload_p2 vdd open vdd vdd pmos_lvt l=20n nfin=2 {junction(2)}",
              f"Nload_n2 0 open 0 0 nmos_lvt l=20n nfin=2 {junction(2)}",
              "Cload1 out 0 {0.15f*wire*cscale}", "Cload2 open 0 {0.15f*wire*cscale}", ""]

    # Measure the open pulse, delay and closed output
    lines.append("* Start from zero so the operating point needs no gmin stepping")
    lines.append(".tran 1p 16n uic")
    lines.append("")
    lines.append("* Open pulse and gate timing")
    lines.append(".meas tran arm1 when v(gate_en)={vdd/2} td=1.5n rise=1")
    lines.append(".meas tran open1 when v(open)={vdd/2} td=1.5n rise=1")
    lines.append(".meas tran opened1 when v(xgate.opened)={vdd/2} td=1.5n rise=1")
    lines.append(".meas tran width1 trig v(open) val={vdd/2} td=1.5n rise=1 targ v(open) val={vdd/2} td=1.5n fall=1")
    lines.append(".meas tran width2 trig v(open) val={vdd/2} td=7.5n rise=1 targ v(open) val={vdd/2} td=7.5n fall=1")
    lines.append(".meas tran open_width_ps param='width1*1e12'")
    lines.append(".meas tran open_width2_ps param='width2*1e12'")
    lines.append(".meas tran gate_open_after_arm_ps param='(opened1-arm1)*1e12'")
    lines.append(".meas tran open_after_gate_ps param='(open1-opened1)*1e12'")
    lines.append(".meas tran close_fall when v(out)={vdd/2} td=4.4n fall=1")
    lines.append(".meas tran in_to_out_rise trig v(strobe) val={vdd/2} td=2.55n rise=1 targ v(out) val={vdd/2} td=2.55n rise=1")
    lines.append(".meas tran in_to_out_fall trig v(strobe) val={vdd/2} td=2.55n fall=1 targ v(out) val={vdd/2} td=2.55n fall=1")
    lines.append(".meas tran gate_delay_rise_ps param='in_to_out_rise*1e12'")
    lines.append(".meas tran gate_delay_fall_ps param='in_to_out_fall*1e12'")
    lines.append("")
    lines.append("* Out while closed")
    lines.append(f".meas tran idle1_max_v max v(out) from={closes[0] + 0.1:.4f}n to=8.2n")
    lines.append(f".meas tran idle2_max_v max v(out) from={closes[1] + 0.1:.4f}n to=12.1n")
    lines.append(f".meas tran after_close_max_v max v(out) from={closes[2] + 0.1:.4f}n to=16n")
    lines.append("")

    # Count the out edges per window
    lines.append(".control")
    lines.append("run")
    lines.append("* Count rising edges of out in each window")
    lines.append("let threshold = maximum(v(vdd)) / 2")
    lines.append("let high = v(out) gt threshold")
    lines.append("let count = length(high)")
    lines.append("let rising = high[1,count-1] - high[0,count-2]")
    lines.append("let stamp = time[1,count-1]")
    lines.append("let rising_edge = rising gt 0.5")
    lines.append("let gate_edges1 = mean(rising_edge * (stamp gt 1.5e-9) * (stamp lt 5.0e-9)) * length(stamp)")
    lines.append("let gate_edges2 = mean(rising_edge * (stamp gt 7.5e-9) * (stamp lt 11.0e-9)) * length(stamp)")
    lines.append(f"let edges_after_close = mean(rising_edge * (stamp gt {closes[2] + 0.1:.4f}e-9)) * length(stamp)")
    lines.append("print gate_edges1 gate_edges2 edges_after_close")
    lines.append("write dqs_gate_tb.raw v(strobe) v(gate_en) v(close) v(reset) v(out) v(open)")
    lines.append("quit")
    lines.append(".endc")
    lines.append("")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def gate_delay_bench():
    lines = ["* Gate delay testbench", NOTICE, "", "Vdd vdd 0 {vdd}", ""]

    # Send one request per code
    lines.append("* Request pulses, one per code")
    points = [(0, 0)]
    for code in range(16):
        start = FIRST + code * SLOT
        points += [(start, 0), (start + EDGE, HIGH), (start + 2.0, HIGH), (start + 2.0 + EDGE, 0)]
    lines.append(f"Vrequest request_source 0 pwl({pwl(points, 3)})")
    lines.append("Rrequest request_source request_a 100")
    lines += inverter("r1", "request_b", "request_a") + inverter("r2", "request", "request_b")
    lines.append("")

    # Step the code bits ahead of each request
    lines.append("* Code bits, stepped ahead of each request")
    for bit in range(4):
        points, level = [(0, 0)], 0
        for code in range(16):
            new = (code >> bit) & 1
            if new != level:
                change = FIRST + code * SLOT - 0.5
                points += [(change, HIGH if level else 0), (change + EDGE, HIGH if new else 0)]
                level = new
        lines.append(f"Vcode{bit} code{bit}_source 0 pwl({pwl(points, 3)})")
        lines.append(f"Rcode{bit} code{bit}_source code{bit}_a 100")
        lines += inverter(f"c{bit}a", f"code{bit}_b", f"code{bit}_a", 1) + inverter(f"c{bit}b", f"code{bit}", f"code{bit}_b", 1)
    lines.append("")

    # Place the delay with the dqs_gate input as its load
    lines.append("Xdelay request code3 code2 code1 code0 gate_en vdd 0 gate_delay")
    lines.append("")
    lines.append("* Load as the gate_en input of dqs_gate")
    lines += [f"Nload_p1 vdd gate_en vdd vdd pmos_lvt l=20n nfin=2 {junction(2)}",
              f"Nload_n1 0 gate_en 0 0 nmos_lvt l=20n nfin=2 {junction(2)}",
              f"Nload_p2 vdd gate_en vdd vdd pmos_rvt l=20n nfin=1 {junction(1)}",
              f"Nload_n2 0 gate_en 0 0 nmos_rvt l=20n nfin=1 {junction(1)}",
              "Cload gate_en 0 {0.15f*wire*cscale}", ""]

    # Run the transient
    lines.append("* Start from zero so the operating point needs no gmin stepping")
    lines.append("* Cap the step at 2 ps because the unit edges take 100 ps or more; at tt the")
    lines.append("* delays agree with a 1 ps cap to within 0.3 ps, and the run is about 2.5 times shorter.")
    lines.append(f".tran 1p {FIRST + 16 * SLOT:.0f}n 0 2p uic")
    lines.append("")

    # Measure every code, then the steps and range
    lines.append("* Delay of every code")
    for code in range(16):
        lines.append(f".meas tran delay{code} trig v(request) val={{vdd/2}} td=0.5n rise={code + 1} "
                     f"targ v(gate_en) val={{vdd/2}} td=0.5n rise={code + 1}")
    lines.append(".meas tran width0 trig v(gate_en) val={vdd/2} td=0.5n rise=1 targ v(gate_en) val={vdd/2} td=0.5n fall=1")
    lines.append(".meas tran width15 trig v(gate_en) val={vdd/2} td=0.5n rise=16 targ v(gate_en) val={vdd/2} td=0.5n fall=16")
    lines.append("")
    lines.append("* Steps and range")
    for code in range(1, 16):
        lines.append(f".meas tran step{code} param='delay{code}-delay{code - 1}'")
    minimum = maximum = "step1"
    for code in range(2, 16):
        minimum = f"min({minimum},step{code})"
        maximum = f"max({maximum},step{code})"
    lines.append(f".meas tran gate_step_min_ps param='{minimum}*1e12'")
    lines.append(f".meas tran gate_step_max_ps param='{maximum}*1e12'")
    lines.append(".meas tran gate_range_ps param='(delay15-delay0)*1e12'")
    lines.append(".meas tran gate_delay0_ps param='delay0*1e12'")
    lines.append(".meas tran gate_width0_ps param='width0*1e12'")
    lines.append(".meas tran gate_width15_ps param='width15*1e12'")
    lines.append("")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="write benches/dqs_gate_tb.sp and benches/gate_delay_tb.sp")
    parser.add_argument("--out", type=Path, default=ROOT, help="repository folder to write into")
    arguments = parser.parse_args()

    folder = arguments.out / "benches"
    folder.mkdir(parents=True, exist_ok=True)
    for name, bench in (("dqs_gate_tb", dqs_gate_bench), ("gate_delay_tb", gate_delay_bench)):
        path = folder / f"{name}.sp"
        path.write_text(bench())
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
