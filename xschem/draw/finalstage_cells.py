from place import cap, draw, nmos, pmos, res

SIZES = dict(
    lat_r=750, lat_in=24, lat_x=36, lat_ck=48, lat_tail=40,
    mux_in=24, mux_ck=48, mux_tail=40,
    c2c_r=750, c2c_in=16, c2c_tail=40, inv_n=4, inv_p=6,
    pre_rc=10, pre_rl=250, pre_in=96, pre_tail=130,
    drv_main=560, drv_post=180, unit=14, sw=2,
    b_ref=10, b_mir=6, b_pmos=8, b_cml=3, b_drv=3, b_top=1, b_cap="200f",
)

DRIVER_UNITS = 15

SUPPLIES = [("inout", "vdd"), ("inout", "vss")]


def inputs(*nets):
    return [("in", net) for net in nets]


def outputs(*nets):
    return [("out", net) for net in nets]


def cml_latch(s):
    ports = inputs("dp", "dn", "ck", "ckb", "vb") + outputs("qp", "qn") + SUPPLIES
    devices = [
        res("R1", "vdd", "qn", s["lat_r"], "0.43 mA into 750 ohm, 0.3 V swing"),
        res("R2", "vdd", "qp", s["lat_r"]),
        nmos("Nin_p", "qn", "dp", "track", s["lat_in"],
             f"{s['lat_in']} fins, steers the tail on 0.3 V"),
        nmos("Nin_n", "qp", "dn", "track", s["lat_in"]),
        nmos("Nhold_p", "qn", "qp", "hold", s["lat_x"],
             f"{s['lat_x']} fins, loop gain above 1 at ss"),
        nmos("Nhold_n", "qp", "qn", "hold", s["lat_x"]),
        nmos("Nck_track", "track", "ck", "tail", s["lat_ck"],
             f"{s['lat_ck']} fins, about 60 mV across the switch"),
        nmos("Nck_hold", "hold", "ckb", "tail", s["lat_ck"]),
        nmos("Ntail", "tail", "vb", "vss", s["lat_tail"], f"{s['lat_tail']} fins, 0.43 mA at tt"),
    ]
    return ports, devices


def cml_mux2(s):
    ports = inputs("ap", "an", "bp", "bn", "ck", "ckb", "vb") + outputs("yp", "yn") + SUPPLIES
    devices = [
        res("R1", "vdd", "yn", s["lat_r"], "0.43 mA into 750 ohm, 0.3 V swing"),
        res("R2", "vdd", "yp", s["lat_r"]),
        nmos("Na_p", "yn", "ap", "sel_a", s["mux_in"],
             f"{s['mux_in']} fins, steers the tail on 0.3 V"),
        nmos("Na_n", "yp", "an", "sel_a", s["mux_in"]),
        nmos("Nb_p", "yn", "bp", "sel_b", s["mux_in"]),
        nmos("Nb_n", "yp", "bn", "sel_b", s["mux_in"]),
        nmos("Nck_a", "sel_a", "ck", "tail", s["mux_ck"],
             f"{s['mux_ck']} fins, about 60 mV across the switch"),
        nmos("Nck_b", "sel_b", "ckb", "tail", s["mux_ck"]),
        nmos("Ntail", "tail", "vb", "vss", s["mux_tail"], f"{s['mux_tail']} fins, 0.43 mA at tt"),
    ]
    return ports, devices


def cmos2cml(s):
    ports = inputs("d", "vb") + outputs("qp", "qn") + SUPPLIES
    devices = [
        pmos("Ninv1_p", "db", "d", "vdd", s["inv_p"],
             f"{s['inv_p']} and {s['inv_n']} fins, complement of d"),
        nmos("Ninv1_n", "db", "d", "vss", s["inv_n"]),
        pmos("Ninv2_p", "dd", "db", "vdd", s["inv_p"], "second inverter, equal drive on both gates"),
        nmos("Ninv2_n", "dd", "db", "vss", s["inv_n"]),
        res("R1", "vdd", "qn", s["c2c_r"], "0.41 mA into 750 ohm, 0.3 V swing"),
        res("R2", "vdd", "qp", s["c2c_r"]),
        nmos("Nin_p", "qn", "dd", "tail", s["c2c_in"],
             f"{s['c2c_in']} fins, gates swing rail to rail"),
        nmos("Nin_n", "qp", "db", "tail", s["c2c_in"]),
        nmos("Ntail", "tail", "vb", "vss", s["c2c_tail"], f"{s['c2c_tail']} fins, 0.41 mA at tt"),
    ]
    return ports, devices


def predriver(s):
    ports = inputs("dp", "dn", "vb") + outputs("qp", "qn") + SUPPLIES
    devices = [
        res("Rshift", "vdd", "top", s["pre_rc"],
            "sets the driver gate common mode, sized to leave 0.12 V on the driver tail at ss"),
        res("R1", "top", "qn", s["pre_rl"], "1.6 mA into 250 ohm, 0.35 V swing"),
        res("R2", "top", "qp", s["pre_rl"]),
        nmos("Nin_p", "qn", "dp", "tail", s["pre_in"], f"{s['pre_in']} fins, full steering on 0.3 V"),
        nmos("Nin_n", "qp", "dn", "tail", s["pre_in"]),
        nmos("Ntail", "tail", "vb", "vss", s["pre_tail"], f"{s['pre_tail']} fins, 1.6 mA at tt"),
    ]
    return ports, devices


def driver(s):
    enables = [f"pe{k}" for k in range(DRIVER_UNITS)]
    ports = inputs("mp", "mn", "pp", "pn", *enables, "vb_drv") + outputs("txp", "txn") + SUPPLIES
    unit = s["unit"]
    devices = [
        res("Rp", "vdd", "txp", 50, "50 ohm termination"),
        res("Rn", "vdd", "txn", 50),
        nmos("Nmain_p", "txn", "mp", "main", s["drv_main"],
             f"{s['drv_main']} fins, leaves 0.12 V on the tail at ss"),
        nmos("Nmain_n", "txp", "mn", "main", s["drv_main"]),
        nmos("Npost_p", "txp", "pp", "post", s["drv_post"],
             f"{s['drv_post']} fins, crossed, up to {DRIVER_UNITS} units"),
        nmos("Npost_n", "txn", "pn", "post", s["drv_post"]),
        nmos("Nfixed", "main", "vb_drv", "vss", 33 * unit, f"33 units of {unit} fins, never switched"),
    ]

    # switched tail units
    for k in range(DRIVER_UNITS):
        note = None
        if k == 0:
            note = f"unit 0: {unit} fins a tail, gate switched between vb_drv and vss"
        main, post = f"gate_main{k}", f"gate_post{k}"
        devices += [
            pmos(f"Nsel_main{k}_p", main, f"pe{k}", "vb_drv", s["sw"], note),
            nmos(f"Nsel_main{k}_n", main, f"pe{k}", "vss", s["sw"]),
            pmos(f"Nsel_post{k}_p", post, main, "vb_drv", s["sw"]),
            nmos(f"Nsel_post{k}_n", post, main, "vss", s["sw"]),
            nmos(f"Ntail_main{k}", "main", main, "vss", unit),
            nmos(f"Ntail_post{k}", "post", post, "vss", unit),
        ]
    return ports, devices


def bias(s):
    ports = inputs("iref") + outputs("vb_cml", "vb_drv", "vb_dac") + SUPPLIES
    devices = [
        nmos("Nref", "iref", "iref", "vss", s["b_ref"], f"{s['b_ref']} fins, 5 uA a fin from 50 uA"),
        res("Rdac", "iref", "vb_dac", "20k", "filters DAC kickback with the capacitor"),
        cap("Cdac", "vb_dac", "vss", s["b_cap"]),
        nmos("Nmirror", "pbias", "iref", "vss", s["b_mir"], f"{s['b_mir']} fins, 30 uA"),
        pmos("Npdiode", "pbias", "pbias", "vdd", s["b_pmos"],
             f"{s['b_pmos']} fins, copies 30 uA into both replicas"),
        pmos("Npcml", "vb_cml", "pbias", "vdd", s["b_pmos"]),
        pmos("Npdrv", "vb_drv", "pbias", "vdd", s["b_pmos"]),
        nmos("Ncml", "cml_drain", "vb_cml", "vss", s["b_cml"],
             f"{s['b_cml']} fins, 30 uA, a CML tail is 40 fins"),
        nmos("Ncml_top", "vb_cml", "vdd", "cml_drain", s["b_top"],
             "replica of a switched pair device, so the tail replica drain follows the real tail node"),
        nmos("Ndrv", "drv_drain", "vb_drv", "vss", s["b_drv"],
             f"{s['b_drv']} fins, 30 uA, a driver unit is {s['unit']} fins"),
        nmos("Ndrv_top", "vb_drv", "vdd", "drv_drain", s["b_top"]),
        cap("Ccml", "vb_cml", "vss", s["b_cap"]),
        cap("Cdrv", "vb_drv", "vss", s["b_cap"]),
    ]
    return ports, devices


if __name__ == "__main__":
    for cell in (cml_latch, cml_mux2, cmos2cml, predriver, driver, bias):
        draw(cell.__name__, *cell(SIZES), __file__)
