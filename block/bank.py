"""Writes the shifter bank's netlist: one kit flip-flop launching each shifter input, each shifter output on a
block pin. The counts of CELLS are the bank; a kind at 0 is left out."""

import sys

CELLS = [
    ("io", "MOLT_LSHV_X1", 8),
    ("h", "MOLT_LSCI_X1", 8),
    ("c", "MOLT_LSC_X1", 8),
]


def netlist(cells):
    kinds = [(name, master, count) for name, master, count in cells if count]
    ports = ["clk", "rst_n"] + [f"d_{name}" for name, _, _ in kinds] + [f"y_{name}" for name, _, _ in kinds]
    lines = [f"module molt_bank ({', '.join(ports)});", "  input clk;", "  input rst_n;"]
    for name, _, count in kinds:
        lines.append(f"  input [{count - 1}:0] d_{name};")
    for name, _, count in kinds:
        lines.append(f"  output [{count - 1}:0] y_{name};")

    for name, master, count in kinds:
        lines.append("")
        for index in range(count):
            lines.append(f"  wire a_{name}_{index};")
        for index in range(count):
            lines += [
                f"  sg13g2_dfrbpq_1 launch_{name}_{index} (.CLK(clk), .RESET_B(rst_n), .D(d_{name}[{index}]), .Q(a_{name}_{index}));",
                f"  {master} shift_{name}_{index} (.A(a_{name}_{index}), .Y(y_{name}[{index}]));",
            ]
    lines += ["endmodule", ""]
    return "\n".join(lines)


def masters(cells):
    return " ".join(master for _, master, count in cells if count)


if __name__ == "__main__":
    if sys.argv[1:] == ["masters"]:
        print(masters(CELLS))
    else:
        sys.stdout.write(netlist(CELLS))
