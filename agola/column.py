"""The write path of the column benches: one column group per bit, with its write driver."""


def write_groups(bits, supply, data, wire):
    """Write driver, mux, precharge and sense-line wires for each bit, column 0 selected.
    data(bit) names the bit's data node; wire is the selected bitline's own wire and drains.
    Returns the deck lines and the .ic states that start every bitline and sense line at VDD."""
    lines, states = [], []
    for bit in range(bits):
        columns = " ".join(f"BL{bit}_{k} BLB{bit}_{k}" for k in range(4))
        lines += [
            f"Xwd{bit} {data(bit)} WE1 WBL{bit} WBLB{bit} NBL {supply} 0 writedriver",
            f"Xmux{bit} {columns} {supply} {supply} {supply} {supply} WSEL WOFF WOFF WOFF WSEL_N WOFF_N WOFF_N WOFF_N "
            f"SL{bit} SLB{bit} WBL{bit} WBLB{bit} {supply} 0 colmux",
            f"Xpre{bit} BL{bit}_0 BLB{bit}_0 PRE_N {supply} precharge",
            f"Xsl{bit} SL{bit} 0 cparasitic c=10f",
            f"Xslb{bit} SLB{bit} 0 cparasitic c=10f",
        ]
        states += [f"v(SL{bit})={{vdd}}", f"v(SLB{bit})={{vdd}}"]
        for side in ("BL", "BLB"):
            lines.append(f"Xwire_{side}{bit} {side}{bit}_0 0 cparasitic c={wire}")
            states.append(f"v({side}{bit}_0)={{vdd}}")
            # Unselected columns: wire and 16 drains as one capacitor each, held at VDD
            # by nothing but their own charge, as in a write.
            for k in (1, 2, 3):
                lines.append(f"Xload_{side}{bit}_{k} {side}{bit}_{k} 0 cparasitic c=8f")
                states.append(f"v({side}{bit}_{k})={{vdd}}")
    return lines, states
