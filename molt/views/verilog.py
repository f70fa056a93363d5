"""Verilog models written from a cell's function."""


def verilog(cell):
    inputs = [port.name for port in cell.ports if port.direction == "INPUT"]
    outputs = [port.name for port in cell.ports if port.direction == "OUTPUT"]
    lines = [f"// {cell.name}: written by molt/views/verilog.py from the {cell.topology} topology", "`timescale 1ns/1ps", "",
             f"module {cell.name} ({', '.join(inputs + outputs)});"]
    lines += [f"  input {name};" for name in inputs]
    lines += [f"  output {name};" for name in outputs]
    if outputs:
        lines.append(f"  assign {outputs[0]} = {cell.function};")
    lines += ["endmodule", ""]
    return "\n".join(lines)
