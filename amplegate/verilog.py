# Verilog models


def expression(function):
    """Verilog expression of each output."""
    if function.kind == "TIE":
        return {"HI": "1'b1", "LO": "1'b0"}
    if not function.stages:
        raise ValueError(f"{function.name}: the {function.kind} topology has no Verilog model in this release")
    text = function.expression.replace("!", "~")
    return {function.outputs[0]: text}


def model_text(cell, function, delays=None, liberty=None):
    """Model of one cell, with path delays when delays maps (input, output) to rise and fall in ns."""
    ports = list(function.outputs) + list(function.inputs)
    source = "from the function string"
    if delays is not None:
        if not liberty:
            raise ValueError(f"{cell}: delays need the name of the Liberty file they come from")
        source += f", delays from {liberty}"
    lines = [f"// {cell}: written by amplegate.verilog {source}",
             "`timescale 1ns/1ps", "`celldefine", f"module {cell} ({', '.join(ports)});"]
    lines += [f"  output {port};" for port in function.outputs]
    lines += [f"  input {port};" for port in function.inputs]
    lines.append("")
    lines += [f"  assign {port} = {value};" for port, value in expression(function).items()]

    # Add the path delays
    if delays is not None:
        arcs = [(pin, output) for pin in function.inputs for output in function.outputs]
        missing = [f"{pin} to {output}" for pin, output in arcs if (pin, output) not in delays]
        if missing:
            raise ValueError(f"{cell}: no delay for {', '.join(missing)}")
        lines += ["", "  specify"]
        lines += [f"    ({pin} => {output}) = ({delays[pin, output][0]:.3f}, {delays[pin, output][1]:.3f});"
                  for pin, output in arcs]
        lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def empty_text(cell):
    return (f"// {cell}: written by amplegate.verilog, a cell with no logic\n"
            "`timescale 1ns/1ps\n`celldefine\n"
            f"module {cell} ();\nendmodule\n`endcelldefine\n")
