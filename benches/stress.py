"""Stress bench: runs benches/stress.sp with every MOS terminal net saved, then scans every device."""

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import netlist, rawfile, stress  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    with open(os.path.join(ROOT, "benches", "stress.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    body = body.replace("$ROOT", ROOT)

    circuit = os.path.join(folder, "stress_circuit.sp")
    with open(circuit, "w") as handle:
        handle.write(f"* {title}\n.include {header}\n.include {cells}\n{body}")
    devices = netlist.devices([circuit])

    # only terminal nets: a plain save would keep three inner nodes of every PSP device
    deck = os.path.join(folder, "stress_run.sp")
    with open(deck, "w") as handle:
        handle.write(f"{title}\n.include {circuit}\n")
        for net in stress.nets(devices):
            handle.write(f".save v({net})\n")
        handle.write(".control\nset filetype=binary\nrun\nwrite stress.raw\n.endc\n.end\n")

    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "stress_ngspice.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error") or "simulation interrupted" in line.lower()]
    if result.returncode != 0 or failed:
        print(f"error: ngspice failed: {failed[:3]}", file=sys.stderr)
        return 1

    table = rawfile.read(os.path.join(folder, "stress.raw"))
    waves = stress.node_waves(table)
    results, forward = stress.scan(devices, waves)
    flops = [device for device in devices if device[6].startswith("sg13g2_dfr")]
    if not flops:
        print("error: no kit flip-flop in the circuit", file=sys.stderr)
        return 1
    flop_results, _ = stress.scan(flops, waves)
    own_results, _ = stress.scan(stress.own(devices), waves)
    if "vdd" not in waves:
        print("error: the supply net vdd was not saved", file=sys.stderr)
        return 1
    time = table["time"]
    for value, path, pair, index in results[:8]:
        print(f"worst {pair} {value:.4f} V at {path}, {time[index] * 1e9:.2f} ns")
    value, path, pair, index = forward
    print(f"forward {pair} {value:.4f} V at {path}, {time[index] * 1e9:.2f} ns")
    print(f"vmax_v = {results[0][0]:.6g}")
    print(f"fwd_max_v = {forward[0]:.6g}")
    print(f"flop_vmax_v = {flop_results[0][0]:.6g}")
    value, path, pair, index = own_results[0]
    print(f"own worst {pair} {value:.4f} V at {path}, {time[index] * 1e9:.2f} ns")
    print(f"own_vmax_v = {value:.6g}")
    print(f"own_over_v = {stress.over_supply(own_results, waves['vdd']):.6g}")
    print(f"devices = {len(devices)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
