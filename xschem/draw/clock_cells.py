from place import draw, nmos, pmos

DIV2 = dict(tg_n=4, tg_p=4, nand_n=4, nand_p=3, nor_n=2, nor_p=3, fb_n=1, fb_p=1,
            out_n=5, out_p=6, rst_n=1, rst_p=1, rx_n=2, rx_p=3, copy_n=3, copy_p=4)

LATCH_MUX2 = dict(lat_n=1, lat_p=1, mux_n=5, mux_p=6, out_n=5, out_p=7, inv_n=1, inv_p=1)

SUPPLIES = [("inout", "vdd"), ("inout", "vss")]


def inverter(name, a, y, wn, wp, note=None):
    return [pmos(f"N{name}_p", y, a, "vdd", wp, note),
            nmos(f"N{name}_n", y, a, "vss", wn)]


# data devices on the rails, clock devices next to the output
def clocked_inverter(name, a, y, en, enb, wn, wp, note=None):
    return [pmos(f"N{name}_pd", f"{name}_pm", a, "vdd", wp, note),
            pmos(f"N{name}_pc", y, enb, f"{name}_pm", wp),
            nmos(f"N{name}_nc", y, en, f"{name}_nm", wn),
            nmos(f"N{name}_nd", f"{name}_nm", a, "vss", wn)]


def transmission_gate(name, a, y, en, enb, wn, wp, note=None):
    return [nmos(f"N{name}_n", y, en, a, wn, note),
            pmos(f"N{name}_p", y, enb, a, wp)]


def nand2(name, a, b, y, wn, wp, note=None):
    return [pmos(f"N{name}_pa", y, a, "vdd", wp, note),
            pmos(f"N{name}_pb", y, b, "vdd", wp),
            nmos(f"N{name}_na", y, a, f"{name}_x", wn),
            nmos(f"N{name}_nb", f"{name}_x", b, "vss", wn)]


def nor2(name, a, b, y, wn, wp, note=None):
    return [pmos(f"N{name}_pb", f"{name}_x", b, "vdd", wp, note),
            pmos(f"N{name}_pa", y, a, f"{name}_x", wp),
            nmos(f"N{name}_na", y, a, "vss", wn),
            nmos(f"N{name}_nb", y, b, "vss", wn)]


def div2(s):
    ports = [("in", "ck"), ("in", "ckb"), ("in", "rst_n"), ("out", "q"), ("out", "qb")] + SUPPLIES
    devices = [
        *inverter("reset_inv", "rst_n", "rst", s["rst_n"], s["rst_p"], "1 fin, reset is static"),

        # clock receivers
        *inverter("clock_in", "ckb", "clock", s["rx_n"], s["rx_p"],
                  "2/3 fins, restores a runt input clock to the rails"),
        *inverter("clock_b_in", "ck", "clock_b", s["rx_n"], s["rx_p"]),
        *inverter("clock_tie", "clock", "clock_b", 1, 1, "1 fin, pulls the two phases together"),
        *inverter("clock_b_tie", "clock_b", "clock", 1, 1),

        # master
        *transmission_gate("master_in", "qb", "master", "clock_b", "clock", s["tg_n"], s["tg_p"],
                           "4 fins, opens while ck is low"),
        *nand2("master_gate", "master", "rst_n", "master_b", s["nand_n"], s["nand_p"],
               "4 fins n, 3 fins p, stiff master_b for the slave"),
        *clocked_inverter("master_hold", "master_b", "master", "clock", "clock_b",
                          s["fb_n"], s["fb_p"], "1 fin keeper, weak against the input gate"),

        # slave
        *transmission_gate("slave_in", "master_b", "slave", "clock", "clock_b", s["tg_n"], s["tg_p"],
                           "4 fins, fast slave edge at ss"),
        *nor2("slave_gate", "slave", "rst", "slave_b", s["nor_n"], s["nor_p"],
              "3 fins p in series, forces slave_b low in reset"),
        *clocked_inverter("slave_hold", "slave_b", "slave", "clock_b", "clock",
                          s["fb_n"], s["fb_p"], "1 fin keeper"),

        # twin of the slave for qb
        *inverter("master_copy", "master_b", "master_strong", s["copy_n"], s["copy_p"],
                  "3/4 fins, stiff copy of master for the twin"),
        *transmission_gate("twin_in", "master_strong", "twin", "clock", "clock_b",
                           s["tg_n"], s["tg_p"],
                           "4 fins, twin of slave so q and qb switch together"),
        *clocked_inverter("twin_hold", "slave", "twin", "clock_b", "clock",
                          s["fb_n"], s["fb_p"], "1 fin keeper"),

        # outputs
        *inverter("q_drive", "slave", "q", s["out_n"], s["out_p"],
                  "5/6 fins, next div2 and four latch_mux2 clocks"),
        *inverter("qb_drive", "twin", "qb", s["out_n"], s["out_p"]),
    ]
    return ports, devices


def keeper(node):
    return [*inverter(f"{node}_sense", node, f"{node}_keep", 1, 1,
                      "1 fin keeper, ck rests low in reset"),
            *clocked_inverter(f"{node}_hold", f"{node}_keep", node, "ckb", "ck", 1, 1)]


def latch_mux2(s):
    ports = [("in", "a"), ("in", "b"), ("in", "ck"), ("in", "ckb"), ("out", "y")] + SUPPLIES
    latch = (s["lat_n"], s["lat_p"])
    mux = (s["mux_n"], s["mux_p"])
    devices = [
        # a path
        *clocked_inverter("a_low", "a", "a_low", "ckb", "ck", *latch,
                          "1 fin, dynamic latch holds at most 250 ps"),
        *clocked_inverter("a_high", "a_low", "a_high", "ck", "ckb", *latch, "1 fin"),
        *keeper("a_high"),

        # b path, half a cycle later
        *inverter("b_invert", "b", "b_b", s["inv_n"], s["inv_p"],
                  "1 fin, evens the inversions of the b path"),
        *clocked_inverter("b_low", "b_b", "b_low", "ckb", "ck", *latch, "1 fin"),
        *clocked_inverter("b_high", "b_low", "b_high", "ck", "ckb", *latch, "1 fin"),
        *keeper("b_high"),
        *clocked_inverter("b_late", "b_high", "b_late", "ckb", "ck", *latch, "1 fin"),

        # select and output
        *clocked_inverter("select_a", "a_high", "y_b", "ckb", "ck", *mux,
                          "5/6 fins, sets clock to output"),
        *clocked_inverter("select_b", "b_late", "y_b", "ck", "ckb", *mux,
                          "5/6 fins"),
        *inverter("y_drive", "y_b", "y", s["out_n"], s["out_p"],
                  "5/7 fins, 2 fF of next stage at 4 GHz, ss"),
    ]
    return ports, devices


if __name__ == "__main__":
    draw("div2", *div2(DIV2), __file__)
    draw("latch_mux2", *latch_mux2(LATCH_MUX2), __file__)
