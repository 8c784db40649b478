"""OpenSTA's delay of the chain_sp_dca_1 chains, beside ngspice's"""

import os
import re
import subprocess
import sys
from pathlib import Path

KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"

# the bench's plain and restored chains as a gate netlist; X, XN and the spare inputs are held by case analysis
NETLIST = """module chain (c1_0, r1_0, x, xn, high, zero, cy, ry);
  input c1_0, r1_0, x, xn, high, zero;
  output cy, ry;
  wire c1_1, c1_2, c1_3, c1_4, c2_1, c2_2, c2_3, c2_4, r1_1, r1_2, r1_3, r1_4, r2_1, r2_2, r2_3, r2_4, q1, q2;
  wire s1_0, s1_1, s1_2, s1_3, s2_0, s2_1, s2_2, s2_3, t1_0, t1_1, t1_2, t1_3, t2_0, t2_1, t2_2, t2_3;
  wire o0, o1, o2, o3, p0, p1, p2, p3, cyb, ryb;
  sp_dca_1 xb0 (.A(zero), .X(x), .XN(xn), .CI1(c1_0), .CI2(high), .S1(s1_0), .CO1(c1_1), .S2(s2_0), .CO2(c2_1));
  sp_dca_1 xb1 (.A(zero), .X(x), .XN(xn), .CI1(c1_1), .CI2(c2_1), .S1(s1_1), .CO1(c1_2), .S2(s2_1), .CO2(c2_2));
  sp_dca_1 xb2 (.A(zero), .X(x), .XN(xn), .CI1(c1_2), .CI2(c2_2), .S1(s1_2), .CO1(c1_3), .S2(s2_2), .CO2(c2_3));
  sp_dca_1 xb3 (.A(zero), .X(x), .XN(xn), .CI1(c1_3), .CI2(c2_3), .S1(s1_3), .CO1(c1_4), .S2(s2_3), .CO2(c2_4));
  sp_tgmux2_1 xcarry (.A0(c1_4), .A1(c2_4), .S(zero), .X(cy));
  sg13g2_buf_4 xcarrybuf (.A(cy), .X(cyb));
  sp_tgmux2_1 xs0 (.A0(s1_0), .A1(s2_0), .S(zero), .X(o0));
  sp_tgmux2_1 xs1 (.A0(s1_1), .A1(s2_1), .S(zero), .X(o1));
  sp_tgmux2_1 xs2 (.A0(s1_2), .A1(s2_2), .S(zero), .X(o2));
  sp_tgmux2_1 xs3 (.A0(s1_3), .A1(s2_3), .S(zero), .X(o3));
  sp_dca_1 xr0 (.A(zero), .X(x), .XN(xn), .CI1(r1_0), .CI2(high), .S1(t1_0), .CO1(r1_1), .S2(t2_0), .CO2(r2_1));
  sp_dca_1 xr1 (.A(zero), .X(x), .XN(xn), .CI1(r1_1), .CI2(r2_1), .S1(t1_1), .CO1(q1), .S2(t2_1), .CO2(r2_2));
  sg13g2_inv_1 xinv1 (.A(q1), .Y(q2));
  sg13g2_inv_1 xinv2 (.A(q2), .Y(r1_2));
  sp_dca_1 xr2 (.A(zero), .X(x), .XN(xn), .CI1(r1_2), .CI2(r2_2), .S1(t1_2), .CO1(r1_3), .S2(t2_2), .CO2(r2_3));
  sp_dca_1 xr3 (.A(zero), .X(x), .XN(xn), .CI1(r1_3), .CI2(r2_3), .S1(t1_3), .CO1(r1_4), .S2(t2_3), .CO2(r2_4));
  sp_tgmux2_1 xrcarry (.A0(r1_4), .A1(r2_4), .S(zero), .X(ry));
  sg13g2_buf_4 xrcarrybuf (.A(ry), .X(ryb));
  sp_tgmux2_1 xt0 (.A0(t1_0), .A1(t2_0), .S(zero), .X(p0));
  sp_tgmux2_1 xt1 (.A0(t1_1), .A1(t2_1), .S(zero), .X(p1));
  sp_tgmux2_1 xt2 (.A0(t1_2), .A1(t2_2), .S(zero), .X(p2));
  sp_tgmux2_1 xt3 (.A0(t1_3), .A1(t2_3), .S(zero), .X(p3));
endmodule
"""

SCRIPT = """read_liberty {kit}
read_liberty {sprig}
read_verilog {netlist}
link_design chain
set_case_analysis 1 [get_ports x]
set_case_analysis 0 [get_ports xn]
set_case_analysis 1 [get_ports high]
set_case_analysis 0 [get_ports zero]
set_input_transition -rise {rise_ns} [get_ports {{c1_0 r1_0}}]
set_input_transition -fall {fall_ns} [get_ports {{c1_0 r1_0}}]
foreach {{name from to}} {{chain c1_0 cy restored r1_0 ry}} {{
  foreach edge {{rise fall}} {{
    set path [find_timing_paths -${{edge}}_from [get_ports $from] -to [get_ports $to] -path_delay max -unconstrained]
    if {{[llength $path] != 1}} {{ puts "no $edge path from $from to $to"; exit 1 }}
    set last [lindex [get_property $path points] end]
    puts "sta_${{name}}_${{edge}}_ns = [get_property $last arrival]"
  }}
}}
"""


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, flags=re.M)}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    simulated = figures((folder / "run.log").read_text())
    for key in ("chain_rise_ps", "chain_fall_ps", "restored_rise_ps", "restored_fall_ps", "drive_rise_ps",
                "drive_fall_ps"):
        if key not in simulated:
            sys.exit(f"chain_sta: the bench printed no {key}")

    # time the same chains in OpenSTA, from the slews that the kit buffer gave in ngspice
    kit = Path(os.environ["PDK_ROOT"]) / KIT_LIB.format(corner=corner)
    sprig = Path(f"lib/sprig_{corner}.lib").resolve()
    for path in (kit, sprig):
        if not path.is_file():
            sys.exit(f"chain_sta: {path} is missing")
    (folder / "chain.v").write_text(NETLIST)
    (folder / "chain.tcl").write_text(SCRIPT.format(kit=kit, sprig=sprig, netlist=folder / "chain.v",
                                                    rise_ns=simulated["drive_rise_ps"] / 1000,
                                                    fall_ns=simulated["drive_fall_ps"] / 1000))
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(folder / "chain.tcl")],
                                capture_output=True, text=True, timeout=300)
    except (FileNotFoundError, subprocess.TimeoutExpired) as error:
        sys.exit(f"chain_sta: OpenSTA did not run ({error})")
    (folder / "sta.log").write_text(result.stdout + result.stderr)
    timed = figures(result.stdout)
    if result.returncode or len(timed) != 4:
        sys.exit(f"chain_sta: OpenSTA failed, see {folder / 'sta.log'}")

    # ngspice over OpenSTA for each chain and edge
    for name in ("chain", "restored"):
        for edge in ("rise", "fall"):
            sta_ps = timed[f"sta_{name}_{edge}_ns"] * 1000
            print(f"sta_{name}_{edge}_ps = {sta_ps:.2f}")
            print(f"{name}_{edge}_over_sta = {simulated[f'{name}_{edge}_ps'] / sta_ps:.3f}")


if __name__ == "__main__":
    main()
