from place import cap, draw, nmos, pmos, res

CKBUF = dict(
    pair1=32, tail1=60, r1="830", c1="8f",
    pair2=24, tail2=40, r2="2k",
    inv=[(4, 5), (20, 26), (64, 84)], cross=(2, 3), ota_pair=8, ota_tail=16, ota_load=8,
    ref=3, diode=26, units=(4, 8, 16, 32),
    rf="20k", cf="80f",
)

STRONGARM = dict(pair=12, tail=16, cross_n=4, cross_p=4, reset=2, trim=(1, 2, 4, 8))

# bias current a fin of the tail mirrors
UA_PER_FIN = 5

SUPPLIES = [("inout", "vdd"), ("inout", "vss")]


def inverter(name, a, y):
    return [nmos(f"{name}_n", y, a, "vss", 1),
            pmos(f"{name}_p", y, a, "vdd", 1)]


def ckbuf_dcc(s):
    ports = [("in", net) for net in ("ck8_p", "ck8_n", "dcc0", "dcc1", "dcc2", "dcc3", "dcc4",
                                     "dcc5", "vb_dac")]
    ports += [("out", "ck8"), ("out", "ck8b")] + SUPPLIES

    # input pair and edge shaping
    devices = [
        nmos("Nin_p", "shape_n", "ck8_p", "tail1", s["pair1"],
             f"{s['pair1']} fins, steers the whole tail on the cmos input"),
        nmos("Nin_n", "shape_p", "ck8_n", "tail1", s["pair1"]),
        nmos("Ntail1", "tail1", "vb_dac", "vss", s["tail1"],
             f"{s['tail1']} fins, {UA_PER_FIN * s['tail1']} uA"),
        res("Rshape_p", "vdd", "shape_p", s["r1"], "0.25 V swing, with C it sets the edge"),
        res("Rshape_n", "vdd", "shape_n", s["r1"]),
        cap("Cshape_p", "shape_p", "vss", s["c1"],
            "edge time constant about 17 ps with the device loads"),
        cap("Cshape_n", "shape_n", "vss", s["c1"]),
    ]

    # limiting stage
    devices += [
        nmos("Nlim_p", "lim_n", "shape_p", "tail2", s["pair2"],
             f"{s['pair2']} fins, 0.37 V swing into 2 kohm"),
        nmos("Nlim_n", "lim_p", "shape_n", "tail2", s["pair2"]),
        nmos("Ntail2", "tail2", "vb_dac", "vss", s["tail2"],
             f"{s['tail2']} fins, {UA_PER_FIN * s['tail2']} uA"),
        res("Rlim_p", "vdd", "lim_p", s["r2"]),
        res("Rlim_n", "vdd", "lim_n", s["r2"]),
    ]

    # cml to cmos, one mirror amplifier and buffer chain a side
    for out, plus, minus in (("ck8", "lim_p", "lim_n"), ("ck8b", "lim_n", "lim_p")):
        first = out == "ck8"
        devices += [
            nmos(f"Nota_{out}_ref", f"{out}_mirror", minus, f"{out}_tail", s["ota_pair"],
                 "mirror amplifier turns the cml crossing into a cmos edge" if first else None),
            nmos(f"Nota_{out}_sig", f"{out}_amp", plus, f"{out}_tail", s["ota_pair"]),
            nmos(f"Nota_{out}_tail", f"{out}_tail", "vb_dac", "vss", s["ota_tail"],
                 f"{s['ota_tail']} fins, {UA_PER_FIN * s['ota_tail']} uA" if first else None),
            pmos(f"Nota_{out}_diode", f"{out}_mirror", f"{out}_mirror", "vdd", s["ota_load"]),
            pmos(f"Nota_{out}_load", f"{out}_amp", f"{out}_mirror", "vdd", s["ota_load"]),
        ]
        nodes = [f"{out}_amp"] + [f"{out}_x{k}" for k in range(1, len(s["inv"]))] + [out]
        for k, (fins_n, fins_p) in enumerate(s["inv"]):
            last = k == len(s["inv"]) - 1
            devices += [
                nmos(f"Nbuf_{out}_{k}n", nodes[k + 1], nodes[k], "vss", fins_n,
                     "20-80 % in 14 ps into 60 fF" if first and last else None),
                pmos(f"Nbuf_{out}_{k}p", nodes[k + 1], nodes[k], "vdd", fins_p),
            ]

    cross_n, cross_p = s["cross"]
    devices += [
        nmos("Ncross_ck8_x1_n", "ck8b_x1", "ck8_x1", "vss", cross_n,
             "weak cross pair keeps ck8 and ck8b complementary"),
        pmos("Ncross_ck8_x1_p", "ck8b_x1", "ck8_x1", "vdd", cross_p),
        nmos("Ncross_ck8b_x1_n", "ck8_x1", "ck8b_x1", "vss", cross_n),
        pmos("Ncross_ck8b_x1_p", "ck8_x1", "ck8b_x1", "vdd", cross_p),
    ]

    # dac unit bias
    unit_current = UA_PER_FIN * s["ref"] / s["diode"]
    devices += [
        nmos("Ndac_ref", "dac_mirror", "vb_dac", "vss", s["ref"],
             f"{s['ref']} fins, {UA_PER_FIN * s['ref']} uA"),
        pmos("Ndac_mirror_in", "dac_mirror", "dac_mirror", "vdd", 4),
        pmos("Ndac_mirror_out", "vb_unit", "dac_mirror", "vdd", 4),
        nmos("Ndac_diode", "vb_unit", "vb_unit", "vss", s["diode"],
             f"{s['diode']} fins, {unit_current:.2f} uA per fin"),
    ]

    # thermometer decode of dcc5..dcc3
    b2, b1, b0 = "dcc5", "dcc4", "dcc3"
    devices += [
        # therm_b1, nor3
        pmos("Ndec1_pa", "dec1_x", b2, "vdd", 1, "1 fin, static decode"),
        pmos("Ndec1_pb", "dec1_y", b1, "dec1_x", 1),
        pmos("Ndec1_pc", "therm_b1", b0, "dec1_y", 1),
        nmos("Ndec1_na", "therm_b1", b2, "vss", 1),
        nmos("Ndec1_nb", "therm_b1", b1, "vss", 1),
        nmos("Ndec1_nc", "therm_b1", b0, "vss", 1),

        # therm_b2, nor2
        pmos("Ndec2_pa", "dec2_x", b2, "vdd", 1),
        pmos("Ndec2_pb", "therm_b2", b1, "dec2_x", 1),
        nmos("Ndec2_na", "therm_b2", b2, "vss", 1),
        nmos("Ndec2_nb", "therm_b2", b1, "vss", 1),

        # therm_b3, not (b2 or (b1 and b0))
        pmos("Ndec3_pa", "dec3_x", b2, "vdd", 1),
        pmos("Ndec3_pb", "therm_b3", b1, "dec3_x", 1),
        pmos("Ndec3_pc", "therm_b3", b0, "dec3_x", 1),
        nmos("Ndec3_na", "therm_b3", b2, "vss", 1),
        nmos("Ndec3_nb", "therm_b3", b1, "dec3_y", 1),
        nmos("Ndec3_nc", "dec3_y", b0, "vss", 1),

        # therm_b4, not b2
        *inverter("Ndec4", b2, "therm_b4"),

        # therm_b5, not (b2 and (b1 or b0))
        pmos("Ndec5_pa", "therm_b5", b2, "vdd", 1),
        pmos("Ndec5_pb", "therm_b5", b1, "dec5_x", 1),
        pmos("Ndec5_pc", "dec5_x", b0, "vdd", 1),
        nmos("Ndec5_na", "therm_b5", b2, "dec5_y", 1),
        nmos("Ndec5_nb", "dec5_y", b1, "vss", 1),
        nmos("Ndec5_nc", "dec5_y", b0, "vss", 1),

        # therm_b6, nand2
        pmos("Ndec6_pa", "therm_b6", b2, "vdd", 1),
        pmos("Ndec6_pb", "therm_b6", b1, "vdd", 1),
        nmos("Ndec6_na", "therm_b6", b2, "dec6_x", 1),
        nmos("Ndec6_nb", "dec6_x", b1, "vss", 1),

        # therm_b7, nand3
        pmos("Ndec7_pa", "therm_b7", b2, "vdd", 1),
        pmos("Ndec7_pb", "therm_b7", b1, "vdd", 1),
        pmos("Ndec7_pc", "therm_b7", b0, "vdd", 1),
        nmos("Ndec7_na", "therm_b7", b2, "dec7_x", 1),
        nmos("Ndec7_nb", "dec7_x", b1, "dec7_y", 1),
        nmos("Ndec7_nc", "dec7_y", b0, "vss", 1),
    ]
    for k in range(1, 8):
        devices += inverter(f"Ntherm{k}", f"therm_b{k}", f"therm{k}")
    for k in range(3):
        devices += inverter(f"Nbin{k}", f"dcc{k}", f"bin_b{k}")
        devices += inverter(f"Nbinbuf{k}", f"bin_b{k}", f"bin{k}")

    # dac units with filtered controls
    units = [(f"bin{k}", f"bin_b{k}", s["units"][k]) for k in range(3)]
    units += [(f"therm{k}", f"therm_b{k}", s["units"][3]) for k in range(1, 8)]
    previous = None
    for index, (on, off, fins) in enumerate(units):
        first = index == 0
        devices += [
            res(f"Rf_{on}", on, f"{on}_f", s["rf"], "1.6 ns nominal, 1.16 ns at ff" if first else None),
            cap(f"Cf_{on}", f"{on}_f", "vss", s["cf"]),
            res(f"Rf_{off}", off, f"{off}_f", s["rf"]),
            cap(f"Cf_{off}", f"{off}_f", "vss", s["cf"]),
            nmos(f"Nunit_{on}", f"unit_{on}", "vb_unit", "vss", fins,
                 f"{fins} fins, {fins * unit_current:.1f} uA" if fins != previous else None),
            nmos(f"Nsteer_{on}", "shape_n", f"{on}_f", f"unit_{on}", fins // 4,
                 "a quarter of the unit fins, equal vds on every unit" if first else None),
            nmos(f"Nsteer_{off}", "shape_p", f"{off}_f", f"unit_{on}", fins // 4),
        ]
        previous = fins
    return ports, devices


def duty_filter():
    ports = [("in", "ckp"), ("in", "ckn"), ("in", "cal_short"), ("out", "fp"), ("out", "fn")]
    ports += SUPPLIES
    devices = []
    for side, source, out in (("p", "ckp", "fp"), ("n", "ckn", "fn")):
        first = side == "p"
        devices += [
            res(f"R1{side}", source, f"mid{side}", "10k",
                "1.2 ns a section, 0.1 mV ripple" if first else None),
            cap(f"C1{side}", f"mid{side}", "vss", "120f"),
            res(f"R2{side}", f"mid{side}", out, "10k"),
            cap(f"C2{side}", out, "vss", "120f",
                "also takes the comparator kickback" if first else None),
        ]
    devices += [
        nmos("Nshort_n", "fp", "cal_short", "fn", 16, "16 fins, under 1 kohm against the 20 kohm arms"),
        pmos("Nshort_p", "fn", "cal_short_b", "fp", 16),
        nmos("Ninv_n", "cal_short_b", "cal_short", "vss", 1),
        pmos("Ninv_p", "cal_short_b", "cal_short", "vdd", 1),
    ]
    return ports, devices


def nor2(name, a, b, y):
    inner = f"{name.lower()}_x"
    return [pmos(f"{name}_pa", inner, a, "vdd", 1),
            pmos(f"{name}_pb", y, b, inner, 1),
            nmos(f"{name}_na", y, a, "vss", 1),
            nmos(f"{name}_nb", y, b, "vss", 1)]


def strongarm(s):
    ports = [("in", net) for net in ("inp", "inn", "clk", "trim0", "trim1", "trim2", "trim3",
                                     "trim4")]
    ports += [("out", "out")] + SUPPLIES

    # input pair and clocked tail
    devices = [
        nmos("Ninp", "dp", "inp", "tail", s["pair"], f"{s['pair']} fins, input near vdd/2 from the filter"),
        nmos("Ninn", "dn", "inn", "tail", s["pair"]),
        nmos("Ntail", "tail", "clk", "vss", s["tail"], f"{s['tail']} fins, about 12 uA at 1 GHz"),
    ]

    # regeneration
    devices += [
        nmos("Nreg_p", "op", "on", "dp", s["cross_n"], f"{s['cross_n']} fins, regenerative pair"),
        nmos("Nreg_n", "on", "op", "dn", s["cross_n"]),
        pmos("Nload_p", "op", "on", "vdd", s["cross_p"]),
        pmos("Nload_n", "on", "op", "vdd", s["cross_p"]),
    ]

    # precharge while clk is low
    for node in ("op", "on", "dp", "dn"):
        note = f"{s['reset']} fins, precharge in the 0.5 ns low phase" if node == "op" else None
        devices.append(pmos(f"Nreset_{node}", node, "clk", "vdd", s["reset"], note))

    # trim devices beside the pair
    for k, fins in enumerate(s["trim"]):
        note = None
        if k == 0:
            note = f"1 fin beside the {s['pair']}-fin pair, about 3.8 mV near zero"
        devices += [
            nmos(f"Ntrim{k}_pos", "dp", "inp", f"trim{k}_pos_s", fins, note),
            nmos(f"Ntrim{k}_pos_sw", f"trim{k}_pos_s", f"trim{k}_pos_en", "tail", 2 * fins),
            nmos(f"Ntrim{k}_neg", "dn", "inn", f"trim{k}_neg_s", fins),
            nmos(f"Ntrim{k}_neg_sw", f"trim{k}_neg_s", f"trim{k}_neg_en", "tail", 2 * fins),
        ]

    # sign-magnitude decode
    devices += [
        nmos("Nsign_inv_n", "sign_b", "trim4", "vss", 1, "1 fin, static decode"),
        pmos("Nsign_inv_p", "sign_b", "trim4", "vdd", 1),
    ]
    for k in range(4):
        devices += inverter(f"Nmag{k}_inv", f"trim{k}", f"trim{k}_b")
        devices += nor2(f"Npos{k}", f"trim{k}_b", "trim4", f"trim{k}_pos_en")
        devices += nor2(f"Nneg{k}", f"trim{k}_b", "sign_b", f"trim{k}_neg_en")

    # nand sr latch and output
    devices += [
        pmos("Nsr_q_pa", "q", "op", "vdd", 2),
        pmos("Nsr_q_pb", "q", "qb", "vdd", 2),
        nmos("Nsr_q_na", "q", "op", "sr_q_x", 2),
        nmos("Nsr_q_nb", "sr_q_x", "qb", "vss", 2),
        pmos("Nsr_qb_pa", "qb", "on", "vdd", 2),
        pmos("Nsr_qb_pb", "qb", "q", "vdd", 2),
        nmos("Nsr_qb_na", "qb", "on", "sr_qb_x", 2),
        nmos("Nsr_qb_nb", "sr_qb_x", "q", "vss", 2),
        *inverter("Nout", "qb", "out"),
    ]
    return ports, devices


if __name__ == "__main__":
    draw("ckbuf_dcc", *ckbuf_dcc(CKBUF), __file__)
    draw("duty_filter", *duty_filter(), __file__)
    draw("strongarm", *strongarm(STRONGARM), __file__)
