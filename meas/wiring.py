from layout.join_fingers import NetlistError, logical_lines, value


def net_capacitance(text, subckt, nets):
    """Sum of every capacitor on each net inside one subcircuit of an extracted netlist, in F.

    Fails when the subcircuit is missing, a capacitor line is garbled, or a net has no
    capacitor at all, which a schematic would give.
    """
    totals = {net: 0.0 for net in nets}
    inside = found = False
    for number, line in logical_lines(text):
        tokens = line.split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == subckt
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "c":
            if len(tokens) < 4:
                raise ValueError(f"line {number}: capacitor with too few fields: {line}")
            try:
                farads = value(tokens[3], number)
            except NetlistError as error:
                raise ValueError(str(error)) from None
            for net in nets:
                totals[net] += farads * ((tokens[1] == net) + (tokens[2] == net))
    if not found:
        raise ValueError(f"no subcircuit {subckt}")
    empty = [net for net, total in totals.items() if total == 0.0]
    if empty:
        raise ValueError(f"no capacitor on {', '.join(empty)} in {subckt}")
    return totals
