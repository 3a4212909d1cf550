#!/usr/bin/env python3
from pathlib import Path

HERE = Path(__file__).resolve().parent
DEVICE_AREAS = '''ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}'''
PORTS = (("ipin", "sel0"), ("ipin", "sel1"), ("ipin", "sel2"), ("ipin", "sel3"),
         ("iopin", "com"), ("iopin", "vdd"), ("iopin", "vss"))


def device(kind, name, x, y, width, length, nets, note, labels):
    drain, gate, source, body = nets
    lines = [f"C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{name={name} L={length} W={width} nf=1 mult=1 "
             f"model={kind} spiceprefix=X\n{DEVICE_AREAS}"]
    if note:
        lines.append(f"T {{{note}}} {x + 80} {y - 10} 0 0 0.2 0.2 {{}}")
    top, bottom = (source, drain) if kind.startswith("pfet") else (drain, source)
    for pin_x, pin_y, net in ((x + 20, y - 30, top), (x - 20, y, gate), (x + 20, y + 30, bottom), (x + 20, y, body)):
        lines.append(f"C {{devices/lab_pin.sym}} {pin_x} {pin_y} {2 if pin_x > x else 0} 0 "
                     f"{{name=l{next(labels)} lab={net}}}")
    return "\n".join(lines)


def schematic():
    labels = iter(range(1, 100))
    parts = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {Typed out by write_keeper.py} -300 -480 0 0 0.2 0.2 {}"]
    for number, (symbol, net) in enumerate(PORTS):
        parts.append(f"C {{devices/{symbol}.sym}} -300 {-400 + 30 * number} 0 0 {{name=p{number + 1} lab={net}}}")

    # IDLE DETECT
    parts.append("T {IDLE DETECT} -40 -520 0 0 0.3 0.3 {}")
    stack = ["vdd", "p1", "p2", "p3", "idle"]
    for index in range(4):
        note = "minimum logic. The series stack is slow to pull up, which only delays the keeper turning on"
        parts.append(device("pfet_01v8", f"M{index + 1}", 0, -400 + 150 * index, 1, 0.15,
                            (stack[index + 1], f"sel{index}", stack[index], "vdd"), note if index == 0 else "", labels))
    for index in range(4):
        note = "minimum logic. Any select turns the keeper off within a gate delay, well before its switch closes"
        parts.append(device("nfet_01v8", f"M{index + 5}", 300 * index, 300, 0.5, 0.15,
                            ("idle", f"sel{index}", "vss", "vss"), note if index == 0 else "", labels))

    # KEEPER
    parts.append("T {KEEPER} 1340 -120 0 0 0.3 0.3 {}")
    note = ("weak and long, so its off leakage into com stays far under the pin leakage, "
            "while it still drains the charge that the supply ramp couples onto com")
    parts.append(device("nfet_01v8", "M9", 1400, 0, 0.5, 1, ("com", "idle", "vss", "vss"), note, labels))
    return "\n".join(parts) + "\n"


if __name__ == "__main__":
    (HERE / "amux_keeper.sch").write_text(schematic())
