# Verilog models


def expression(function):
    """Verilog expression of each output."""
    if function.kind == "TIE":
        return {"HI": "1'b1", "LO": "1'b0"}
    if not function.stages:
        raise ValueError(f"{function.name}: the {function.kind} topology has no Verilog model in this release")
    text = function.expression.replace("!", "~")
    return {function.outputs[0]: text}


def model_text(cell, function):
    ports = list(function.outputs) + list(function.inputs)
    lines = [f"// {cell}: written by amplegate.verilog from the function string",
             "`timescale 1ns/1ps", "`celldefine", f"module {cell} ({', '.join(ports)});"]
    lines += [f"  output {port};" for port in function.outputs]
    lines += [f"  input {port};" for port in function.inputs]
    lines.append("")
    lines += [f"  assign {port} = {value};" for port, value in expression(function).items()]
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def empty_text(cell):
    return (f"// {cell}: written by amplegate.verilog, a cell with no logic\n"
            "`timescale 1ns/1ps\n`celldefine\n"
            f"module {cell} ();\nendmodule\n`endcelldefine\n")
