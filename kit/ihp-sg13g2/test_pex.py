import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "..", "..", "tests", "cases", "pex")
sys.path.insert(0, HERE)

import pex
import pex_check


def case(name):
    return os.path.join(CASES, name)


def resistor(name, one, two, width=0.5e-6, length=9.575e-6, kind="rppd", substrate="vss"):
    nets = {f"{kind}_1": one, f"{kind}_2": two, f"{kind}_sub": substrate}
    return pex.Device(name, kind, nets, {"w": width, "l": length})


def pmos(name, drain, gate, source, bulk, width=2e-6, length=0.5e-6):
    nets = {"D": drain, "G": gate, "S": source, "B": bulk}
    return pex.Device(name, "sg13_hv_pmos", nets, {"w": width, "l": length})


def npn(name, collector, base, emitter, substrate="vss", units=10):
    nets = {"C": collector, "B": base, "E": emitter, "S": substrate}
    return pex.Device(name, "npn13G2", nets, {"nx": units})


def network(edges):
    graph = {}
    for a, b, ohm in edges:
        pex.add_conductance(graph, a, b, 1.0 / ohm)
    return graph


# Unbalanced bridge between a and b, 170/71 ohm by nodal analysis
BRIDGE = [("a", "c", 1.0), ("a", "d", 2.0), ("c", "b", 3.0), ("d", "b", 4.0), ("c", "d", 5.0)]
BRIDGE_OHM = 170.0 / 71.0


# SPICE NUMBERS

class PexNumber(unittest.TestCase):
    def test_plain_and_exponent(self):
        self.assertEqual(pex.spice_number("2"), 2.0)
        self.assertEqual(pex.spice_number("-0.5"), -0.5)
        self.assertEqual(pex.spice_number("1e-05"), 1e-05)
        self.assertEqual(pex.spice_number("2.68E-06"), 2.68e-06)

    def test_suffixes(self):
        for text, value in [("54.565u", 54.565e-6), ("0.17049m", 0.17049e-3), ("2k", 2e3), ("3meg", 3e6),
                            ("3MEG", 3e6), ("4.68584f", 4.68584e-15), ("0.34p", 0.34e-12)]:
            with self.subTest(text=text):
                self.assertAlmostEqual(pex.spice_number(text), value, delta=value * 1e-12)

    def test_garbled(self):
        for text in ["1.2.3", "abc", "", "u5"]:
            with self.subTest(text=text):
                with self.assertRaises(pex.PexError):
                    pex.spice_number(text)


# SPICE LINES

class LogicalLines(unittest.TestCase):
    def test_continuation_joined(self):
        self.assertEqual(pex.logical_lines(case("continuation.spice")), [
            (2, ".subckt lna_core a b vss"),
            (4, "XR1 a b vss rppd w=0.5u l=9.575u"),
            (8, "XR2 a b vss rppd w=0.5u l=9.575u"),
            (9, ".ends lna_core"),
        ])

    def test_comments_dropped(self):
        for _, line in pex.logical_lines(case("continuation.spice")):
            self.assertFalse(line.startswith("*"))

    def test_leading_continuation(self):
        with self.assertRaises(pex.PexError):
            pex.logical_lines(case("leading_continuation.spice"))


# SCHEMATIC

class Schematic(unittest.TestCase):
    def setUp(self):
        subckts = pex.read_subckts([case("bias.spice"), case("core.spice")])
        devices, self.ports = pex.flatten_schematic(subckts, "lna_core")
        self.devices = {d.name: d for d in devices}

    def test_ports(self):
        self.assertEqual(self.ports, ["rf_in", "vdd", "vss", "t0"])

    def test_device_names(self):
        self.assertEqual(set(self.devices), {"xcin_1", "xrb", "xqref", "xbias_xrfix", "xbias_xinvp0",
                                             "xbias_xrt", "xbias_xcd_vb"})

    def test_kinds(self):
        self.assertEqual(self.devices["xqref"].kind, "npn13G2")
        self.assertEqual(self.devices["xbias_xinvp0"].kind, "sg13_hv_pmos")
        self.assertEqual(self.devices["xbias_xcd_vb"].kind, "cap_cmim")
        self.assertEqual(self.devices["xbias_xrfix"].kind, "rppd")

    def test_inner_net_prefixed(self):
        self.assertEqual(self.devices["xbias_xinvp0"].nets, {"D": "xbias_tb0", "G": "t0", "S": "vdd", "B": "vdd"})
        self.assertEqual(self.devices["xbias_xrt"].nets["rppd_1"], "xbias_tb0")

    def test_ports_follow_caller(self):
        self.assertEqual(self.devices["xbias_xrfix"].nets, {"rppd_1": "vdd", "rppd_2": "vb", "rppd_sub": "vss"})
        self.assertEqual(self.devices["xrb"].nets, {"rppd_1": "vb", "rppd_2": "b1", "rppd_sub": "vss"})

    def test_params_in_si(self):
        self.assertAlmostEqual(self.devices["xbias_xrfix"].params["w"], 0.5e-6, delta=1e-18)
        self.assertAlmostEqual(self.devices["xbias_xrfix"].params["l"], 18.685e-6, delta=1e-18)
        self.assertAlmostEqual(self.devices["xbias_xcd_vb"].params["l"], 57.675e-6, delta=1e-18)
        self.assertEqual(self.devices["xqref"].params["nx"], 2.0)

    def test_unknown_model(self):
        with self.assertRaises(pex.PexError):
            pex.flatten_schematic(pex.read_subckts([case("unknown_model.spice")]), "lna_core")

    def test_wrong_node_count(self):
        with self.assertRaises(pex.PexError):
            pex.flatten_schematic(pex.read_subckts([case("node_count.spice")]), "lna_core")

    def test_wrong_port_count(self):
        with self.assertRaises(pex.PexError):
            pex.flatten_schematic(pex.read_subckts([case("port_count.spice")]), "lna_core")

    def test_line_outside_subckt(self):
        with self.assertRaises(pex.PexError):
            pex.read_subckts([case("outside.spice")])

    def test_missing_file(self):
        with self.assertRaises(pex.PexError):
            pex.read_subckts([case("core.spice"), case("absent.spice")])

    def test_missing_top(self):
        with self.assertRaises(pex.PexError):
            pex.flatten_schematic(pex.read_subckts([case("core.spice")]), "lna_top")

    # SPICE node names are case-insensitive, so VDD on the .subckt line is the vdd of its body
    def test_node_names_ignore_case(self):
        devices, _ = pex.flatten_schematic(pex.read_subckts([case("mixed_case.spice")]), "lna_core")
        self.assertEqual(devices[0].nets["rppd_1"], "vdd")


# STAR-MESH ELIMINATION

class Eliminate(unittest.TestCase):
    def test_series(self):
        graph = network([("a", "m", 1.0), ("m", "b", 2.0)])
        pex.eliminate(graph, keep={"a", "b"})
        self.assertEqual(set(graph), {"a", "b"})
        self.assertAlmostEqual(1.0 / graph["a"]["b"], 3.0)
        self.assertAlmostEqual(1.0 / graph["b"]["a"], 3.0)

    def test_parallel_merged(self):
        graph = network([("a", "b", 2.0), ("b", "a", 2.0)])
        self.assertEqual(graph, {"a": {"b": 1.0}, "b": {"a": 1.0}})

    def test_parallel_paths(self):
        graph = network([("a", "m", 1.0), ("m", "b", 1.0), ("a", "n", 1.0), ("n", "b", 1.0)])
        pex.eliminate(graph, keep={"a", "b"})
        self.assertAlmostEqual(1.0 / graph["a"]["b"], 1.0)

    def test_star_to_delta(self):
        graph = network([("s", "a", 4.0), ("s", "b", 4.0), ("s", "c", 4.0)])
        pex.eliminate(graph, keep={"a", "b", "c"})
        self.assertEqual(set(graph), {"a", "b", "c"})
        for a, b in [("a", "b"), ("b", "c"), ("a", "c")]:
            self.assertAlmostEqual(1.0 / graph[a][b], 12.0)

    def test_wheatstone_bridge(self):
        for edges in (BRIDGE, BRIDGE[::-1]):
            graph = network(edges)
            pex.eliminate(graph, keep={"a", "b"})
            self.assertEqual(set(graph), {"a", "b"})
            self.assertAlmostEqual(1.0 / graph["a"]["b"], BRIDGE_OHM)

    def test_dead_end_removed(self):
        graph = network([("a", "b", 1.0), ("a", "d", 5.0)])
        pex.eliminate(graph, keep={"a", "b"})
        self.assertEqual(graph, {"a": {"b": 1.0}, "b": {"a": 1.0}})


# WEAK RESISTORS

class DropWeak(unittest.TestCase):
    RATIO = 1e-4

    def test_weak_dropped_strong_kept(self):
        edges = [("a", "b", 1.0), ("b", "c", 1.0), ("a", "c", 2e4)]
        for order in (edges, edges[::-1]):
            kept, dropped = pex.drop_weak(order, self.RATIO)
            self.assertEqual(sorted(kept), [("a", "b", 1.0), ("b", "c", 1.0)])
            self.assertEqual(dropped, 1)

    def test_just_above_ratio_kept(self):
        edges = [("a", "b", 1.0), ("b", "c", 1.0), ("a", "c", 1.0 / (self.RATIO * 1.01))]
        for order in (edges, edges[::-1]):
            kept, dropped = pex.drop_weak(order, self.RATIO)
            self.assertEqual(dropped, 0)
            self.assertEqual(len(kept), 3)

    def test_just_below_ratio_dropped(self):
        edges = [("a", "b", 1.0), ("b", "c", 1.0), ("a", "c", 1.0 / (self.RATIO * 0.99))]
        for order in (edges, edges[::-1]):
            kept, dropped = pex.drop_weak(order, self.RATIO)
            self.assertEqual(dropped, 1)
            self.assertEqual(sorted(kept), [("a", "b", 1.0), ("b", "c", 1.0)])

    def test_strongest_at_one_end_kept(self):
        for weak in [("a", "c", 2e4), ("c", "a", 2e4)]:
            edges = [("a", "b", 1.0), weak, ("c", "d", 1e5)]
            for order in (edges, edges[::-1]):
                kept, dropped = pex.drop_weak(order, self.RATIO)
                self.assertEqual(dropped, 0)
                self.assertIn(weak, kept)


# CONNECTIVITY

class Connected(unittest.TestCase):
    def test_joined(self):
        self.assertTrue(pex.connected(["a", "b", "c"], [("a", "b", 1.0), ("c", "b", 2.0)]))

    def test_split(self):
        self.assertFalse(pex.connected(["a", "b", "c"], [("a", "b", 1.0)]))
        self.assertFalse(pex.connected(["a", "b", "c", "d"], [("a", "b", 1.0), ("c", "d", 1.0)]))


# SIZE CLASSES

class SizeKeys(unittest.TestCase):
    def classes(self, widths):
        devices = [resistor(f"r{index}", "a", "b", width=width) for index, width in enumerate(widths)]
        keys = pex.size_keys(devices)
        return [keys[id(d)] for d in devices]

    def test_within_tolerance_share(self):
        for widths in ([1e-6, 1.004e-6], [1.004e-6, 1e-6]):
            first, second = self.classes(widths)
            self.assertEqual(first, second)

    def test_one_percent_apart_differ(self):
        for widths in ([1e-6, 1.01e-6], [1.01e-6, 1e-6]):
            first, second = self.classes(widths)
            self.assertNotEqual(first, second)

    def test_just_inside_tolerance(self):
        for widths in ([1e-6, 1.0049e-6], [1.0049e-6, 1e-6]):
            first, second = self.classes(widths)
            self.assertEqual(first, second)

    def test_just_past_tolerance(self):
        for widths in ([1e-6, 1.0051e-6], [1.0051e-6, 1e-6]):
            first, second = self.classes(widths)
            self.assertNotEqual(first, second)

    def test_order_independent(self):
        devices = [resistor("r1", "a", "b", width=2e-6), resistor("r2", "a", "b", width=0.5e-6),
                   resistor("r3", "a", "b", width=1e-5, kind="rsil"), npn("q1", "c", "b", "e", units=2),
                   npn("q2", "c", "b", "e", units=10), resistor("r4", "a", "b", width=0.5004e-6),
                   pmos("m1", "d", "g", "s", "vdd"), pmos("m2", "d", "g", "s", "vdd", length=0.6e-6)]
        forward = pex.size_keys(devices)
        backward = pex.size_keys(devices[::-1])
        self.assertEqual({d.name: forward[id(d)] for d in devices}, {d.name: backward[id(d)] for d in devices})

    def test_kind_in_key(self):
        keys = pex.size_keys([resistor("r1", "a", "b", width=2e-6), resistor("r2", "a", "b", width=2e-6, kind="rsil")])
        self.assertEqual(len(set(keys.values())), 2)

    # 1.004 and 1.008 lie within 0.5 % of each other, so they must share a class
    # even when a third size of 1.000 is present
    def test_neighbours_share_beside_a_third_size(self):
        _, middle, upper = self.classes([1e-6, 1.004e-6, 1.008e-6])
        self.assertEqual(middle, upper)


# NET PAIRING

class PairNets(unittest.TestCase):
    def schematic_series(self):
        return [resistor("xr1", "a", "m"), resistor("xr2", "m", "b")]

    def test_series_middle_net(self):
        layout = [resistor("$1", "a", "$7"), resistor("$2", "$7", "b")]
        for order in (layout, layout[::-1]):
            netmap = pex.pair_nets(order, self.schematic_series(), ["a", "b"])
            self.assertEqual(netmap, {"a": "a", "b": "b", "$7": "m", "vss": "vss"})
            partners = pex.pair_devices(order, self.schematic_series(), netmap)
            self.assertEqual({name: d.name for name, d in partners.items()}, {"$1": "xr1", "$2": "xr2"})

    def test_resistor_ends_swapped(self):
        layout = [resistor("$1", "$7", "a"), resistor("$2", "b", "$7")]
        netmap = pex.pair_nets(layout, self.schematic_series(), ["a", "b"])
        self.assertEqual(netmap["$7"], "m")
        partners = pex.pair_devices(layout, self.schematic_series(), netmap)
        self.assertEqual({name: d.name for name, d in partners.items()}, {"$1": "xr1", "$2": "xr2"})

    def test_mos_drain_source_swapped(self):
        schematic = [pmos("xm1", "n1", "in", "vdd", "vdd"), resistor("xr1", "n1", "out")]
        layout = [pmos("$3", "vdd", "in", "$9", "vdd"), resistor("$4", "$9", "out")]
        netmap = pex.pair_nets(layout, schematic, ["in", "out", "vdd"])
        self.assertEqual(netmap["$9"], "n1")
        partners = pex.pair_devices(layout, schematic, netmap)
        self.assertEqual(partners["$3"].name, "xm1")
        self.assertEqual(pex.schematic_order(layout[0], partners["$3"], netmap), ["S", "G", "D", "B"])

    def test_extra_device_raises(self):
        layout = [resistor("$1", "a", "$7"), resistor("$2", "$7", "b"), resistor("$3", "a", "b")]
        with self.assertRaises(pex.PexError):
            pex.pair_nets(layout, self.schematic_series(), ["a", "b"])

    def test_other_kind_raises(self):
        layout = [resistor("$1", "a", "$7"), resistor("$2", "$7", "b", kind="rsil")]
        with self.assertRaises(pex.PexError):
            pex.pair_nets(layout, self.schematic_series(), ["a", "b"])

    def test_other_size_raises(self):
        layout = [resistor("$1", "a", "$7"), resistor("$2", "$7", "b", width=2e-6)]
        with self.assertRaises(pex.PexError):
            pex.pair_nets(layout, self.schematic_series(), ["a", "b"])

    def test_split_net_raises(self):
        layout = [resistor("$1", "a", "$7"), resistor("$2", "$8", "b")]
        with self.assertRaises(pex.PexError):
            pex.pair_nets(layout, self.schematic_series(), ["a", "b"])
        with self.assertRaises(pex.PexError):
            pex.pair_nets(self.schematic_series(), layout, ["a", "b"])

    def test_port_on_no_device_raises(self):
        layout = [resistor("$1", "a", "$7"), resistor("$2", "$7", "b")]
        with self.assertRaises(pex.PexError):
            pex.pair_nets(layout, self.schematic_series(), ["a", "b", "c"])

    def test_shorted_dummy_on_one_side(self):
        layout = [resistor("$1", "a", "$7"), resistor("$2", "$7", "b")]
        dummy = npn("$20", "vss", "vss", "vss")
        netmap = pex.pair_nets(layout + [dummy], self.schematic_series(), ["a", "b"])
        self.assertEqual(netmap["$7"], "m")
        self.assertEqual(len(pex.pair_devices(layout + [dummy], self.schematic_series(), netmap)), 2)
        netmap = pex.pair_nets(layout, self.schematic_series() + [dummy], ["a", "b"])
        self.assertEqual(netmap["$7"], "m")
        self.assertEqual(len(pex.pair_devices(layout, self.schematic_series() + [dummy], netmap)), 2)

    def test_symmetric_paths_tie_break(self):
        schematic = [resistor("xr1", "a", "m1"), resistor("xr2", "m1", "m2"), resistor("xr3", "m2", "b"),
                     resistor("xr4", "a", "n1"), resistor("xr5", "n1", "n2"), resistor("xr6", "n2", "b")]
        layout = [resistor("$6", "$4", "b"), resistor("$1", "a", "$1"), resistor("$5", "$3", "$4"),
                  resistor("$2", "$1", "$2"), resistor("$3", "$2", "b"), resistor("$4", "a", "$3")]
        netmap = pex.pair_nets(layout, schematic, ["a", "b"])
        self.assertEqual(set(netmap), {"a", "b", "vss", "$1", "$2", "$3", "$4"})
        self.assertEqual(set(netmap.values()), {"a", "b", "vss", "m1", "m2", "n1", "n2"})
        partners = pex.pair_devices(layout, schematic, netmap)
        self.assertEqual(len({d.name for d in partners.values()}), 6)
        for d in layout:
            partner = partners[d.name]
            ends = sorted(netmap[d.nets[t]] for t in ("rppd_1", "rppd_2"))
            self.assertEqual(ends, sorted(partner.nets[t] for t in ("rppd_1", "rppd_2")))

    def test_pair_devices_other_kind_raises(self):
        layout = [resistor("$1", "a", "m"), resistor("$2", "m", "b", kind="rsil")]
        netmap = {"a": "a", "b": "b", "m": "m", "vss": "vss"}
        with self.assertRaises(pex.PexError):
            pex.pair_devices(layout, self.schematic_series(), netmap)


# KLAYOUT-PEX NETLIST

class ReadKpex(unittest.TestCase):
    def setUp(self):
        devices, self.caps = pex.read_kpex(case("kpex.spice"))
        self.names = [d.name for d in devices]
        self.devices = {d.name: d for d in devices}

    def test_devices(self):
        self.assertEqual(self.names, ["X$5", "X$12", "X$60", "X$38"])
        self.assertEqual([self.devices[n].kind for n in self.names], ["cap_cmim", "rppd", "npn13G2", "sg13_hv_pmos"])

    def test_nets(self):
        self.assertEqual(self.devices["X$60"].nets, {"C": "c|vb", "B": "b|bref", "E": "vss", "S": "vss"})
        self.assertEqual(self.devices["X$12"].nets, {"rppd_1": "rf_out", "rppd_2": "vss", "rppd_sub": "vss"})

    def test_params(self):
        self.assertEqual(self.devices["X$60"].params["nx"], 2.0)
        self.assertEqual(self.devices["X$60"].params["le"], 9e-07)
        self.assertEqual(self.devices["X$5"].params["w"], 2.5795e-05)

    def test_escapes_removed(self):
        self.assertEqual(self.devices["X$38"].nets["D"], "$I27")
        self.assertEqual(self.caps[0][:2], ("$3", "b"))

    def test_continuation_joined(self):
        self.assertEqual(self.devices["X$38"].params["ps"], 2.68e-06)
        self.assertEqual(self.devices["X$38"].params["pd"], 2.68e-06)

    def test_capacitors(self):
        self.assertEqual(len(self.caps), 2)
        self.assertAlmostEqual(self.caps[0][2], 4.68584e-15, delta=1e-27)
        self.assertEqual(self.caps[1][:2], ("rf_out", "vss"))
        self.assertAlmostEqual(self.caps[1][2], 0.0127284e-15, delta=1e-27)

    def test_capacitor_without_value(self):
        with self.assertRaises(pex.PexError):
            pex.read_kpex(case("kpex_cap_no_value.spice"))

    def test_unknown_element(self):
        with self.assertRaises(pex.PexError):
            pex.read_kpex(case("kpex_unknown_element.spice"))

    def test_unknown_model(self):
        with self.assertRaises(pex.PexError):
            pex.read_kpex(case("kpex_unknown_model.spice"))

    def test_missing_file(self):
        with self.assertRaises(pex.PexError):
            pex.read_kpex(case("absent.spice"))


# NETLIST LINES

class DeviceLine(unittest.TestCase):
    NODES = ["vb", "xbias_leg0", "vss"]

    def setUp(self):
        self.partner = resistor("xbias_xrleg0", "vb", "xbias_leg0", length=79.98e-6)

    def bent(self, length):
        device = resistor("$3", "vb", "xbias_leg0", length=length)
        device.params.update(b=3, ps=0.18e-6)
        return pex.device_line("Xxbias_xrleg0", device, self.partner, self.NODES)

    def test_bent_within_allowance(self):
        expected = "Xxbias_xrleg0 vb xbias_leg0 vss rppd w=5e-07 l=7.998e-05 b=3 ps=1.8e-07"
        self.assertEqual(self.bent(79.98e-6 + 2.9e-6), expected)
        self.assertEqual(self.bent(79.98e-6 - 2.9e-6), expected)

    def test_bent_past_allowance(self):
        self.assertEqual(self.bent(79.98e-6 + 3.1e-6), "Xxbias_xrleg0 vb xbias_leg0 vss rppd w=5e-07 l=8.308e-05 b=3 ps=1.8e-07")
        self.assertEqual(self.bent(79.98e-6 - 3.1e-6), "Xxbias_xrleg0 vb xbias_leg0 vss rppd w=5e-07 l=7.688e-05 b=3 ps=1.8e-07")

    def test_straight_keeps_own_length(self):
        device = resistor("$3", "vb", "xbias_leg0", length=79.98e-6 + 0.1e-6)
        line = pex.device_line("Xxbias_xrleg0", device, self.partner, self.NODES)
        self.assertEqual(line, "Xxbias_xrleg0 vb xbias_leg0 vss rppd w=5e-07 l=8.008e-05")

    def test_swapped_ends_in_partner_order(self):
        partner = resistor("xrb", "vb", "b1")
        device = resistor("$5", "$7", "$6")
        netmap = {"$6": "vb", "$7": "b1", "vss": "vss"}
        order = pex.schematic_order(device, partner, netmap)
        self.assertEqual(order, ["rppd_2", "rppd_1", "rppd_sub"])
        nodes = [netmap[device.nets[t]] for t in order]
        self.assertEqual(pex.device_line("Xxrb", device, partner, nodes), "Xxrb vb b1 vss rppd w=5e-07 l=9.575e-06")

    def test_unswapped_order_kept(self):
        partner = resistor("xrb", "vb", "b1")
        device = resistor("$5", "$6", "$7")
        netmap = {"$6": "vb", "$7": "b1", "vss": "vss"}
        self.assertEqual(pex.schematic_order(device, partner, netmap), ["rppd_1", "rppd_2", "rppd_sub"])


# CHECK NUMBERS

class CheckNumber(unittest.TestCase):
    def test_suffixes(self):
        for text, value in [("54.565u", 54.565e-6), ("0.17049m", 0.17049e-3), ("2k", 2e3), ("3meg", 3e6),
                            ("4.68584f", 4.68584e-15), ("0.34p", 0.34e-12), ("1e-05", 1e-05), ("0.211674", 0.211674)]:
            with self.subTest(text=text):
                self.assertAlmostEqual(pex_check.spice_number(text), value, delta=value * 1e-12)

    def test_garbled(self):
        for text in ["1.2.3", "abc", "", "1.2.3u"]:
            with self.subTest(text=text):
                with self.assertRaises(pex_check.CheckError):
                    pex_check.spice_number(text)


# RATIO LIMITS

class Within(unittest.TestCase):
    def test_limits(self):
        for bounds in (pex_check.CAP_RATIO, pex_check.OHM_RATIO):
            low, high = bounds
            for ratio, good in [(low - 1e-3, False), (low + 1e-3, True), (high - 1e-3, True), (high + 1e-3, False)]:
                with self.subTest(bounds=bounds, ratio=ratio):
                    result, reported = pex_check.within(2.0 * ratio, 2.0, bounds)
                    self.assertEqual(result, good)
                    self.assertAlmostEqual(reported, ratio)

    def test_zero_reference(self):
        self.assertFalse(pex_check.within(1.0, 0.0, pex_check.CAP_RATIO)[0])


# EFFECTIVE RESISTANCE

class EffectiveResistance(unittest.TestCase):
    def test_series(self):
        self.assertAlmostEqual(pex_check.effective_resistance([("a", "m", 1.0), ("m", "b", 2.0)], ["a"], ["b"]), 3.0)

    def test_parallel(self):
        self.assertAlmostEqual(pex_check.effective_resistance([("a", "b", 2.0), ("b", "a", 3.0)], ["a"], ["b"]), 1.2)

    def test_wheatstone_bridge(self):
        self.assertAlmostEqual(pex_check.effective_resistance(BRIDGE, ["a"], ["b"]), BRIDGE_OHM)
        self.assertAlmostEqual(pex_check.effective_resistance(BRIDGE, ["b"], ["a"]), BRIDGE_OHM)

    def test_groups_tied(self):
        self.assertAlmostEqual(pex_check.effective_resistance([("a1", "b", 2.0), ("a2", "b", 3.0)], ["a1", "a2"], ["b"]), 1.2)
        self.assertAlmostEqual(pex_check.effective_resistance([("a", "b1", 2.0), ("a", "b2", 3.0)], ["a"], ["b1", "b2"]), 1.2)

    def test_unreached_part(self):
        resistors = [("a", "m", 1.0), ("u", "v", 5.0), ("m", "b", 2.0), ("v", "w", 1.0)]
        self.assertAlmostEqual(pex_check.effective_resistance(resistors, ["a"], ["b"]), 3.0)

    def test_shared_node(self):
        self.assertEqual(pex_check.effective_resistance([("a", "b", 2.0)], ["a", "b"], ["b"]), 0.0)

    def test_not_joined(self):
        with self.assertRaises(pex_check.CheckError):
            pex_check.effective_resistance([("a", "m", 1.0), ("n", "b", 1.0)], ["a"], ["b"])

    def test_empty_side(self):
        for side_a, side_b in [([], ["b"]), (["a"], [])]:
            with self.assertRaises(pex_check.CheckError):
                pex_check.effective_resistance([("a", "b", 1.0)], side_a, side_b)


# NETLIST READER

class CheckNetlist(unittest.TestCase):
    def test_garbled_element(self):
        with self.assertRaises(pex_check.CheckError):
            pex_check.Netlist(case("check_garbled.spice"))

    def test_line_outside_subckt(self):
        with self.assertRaises(pex_check.CheckError):
            pex_check.Netlist(case("check_outside.spice"))

    def test_missing_file(self):
        with self.assertRaises(pex_check.CheckError):
            pex_check.Netlist(case("absent.spice"))

    def test_no_devices(self):
        with self.assertRaises(pex_check.CheckError):
            pex_check.Netlist(case("check_no_devices.spice"))

    def test_net_capacitance(self):
        total, pairs = pex_check.Netlist(case("caps.spice")).net_capacitance()
        self.assertEqual(set(total), {"b1", "emit"})
        self.assertAlmostEqual(total["b1"], 12.5)
        self.assertAlmostEqual(total["emit"], 12.5)
        self.assertEqual(set(pairs), {("b1", "emit")})
        self.assertAlmostEqual(pairs[("b1", "emit")], 12.5)

    def test_terminals(self):
        own = pex_check.Netlist(case("own.spice"))
        self.assertEqual(own.terminals("cap_cmim", 0, "xxcin_"), ["b1__1", "b1__2"])
        self.assertEqual(own.terminals("npn13G2", 1, "xxq1_"), ["b1", "b1__3"])


# CHECK AGAINST MAGIC

def bases_on_rb_end(line):
    words = line.split()
    if words[0].lower().startswith("xxq1_"):
        words[2] = "b1__4"
    return " ".join(words)


class Check(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="test_pex_")
        self.own = case("own.spice")
        self.magic = case("magic.spice")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def edited(self, name, change):
        with open(case(name)) as handle:
            text = handle.read()
        lines = []
        for line in text.splitlines():
            line = change(line)
            if line is not None:
                lines.append(line)
        path = os.path.join(self.folder, name)
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return path

    def test_passes(self):
        lines, failures = pex_check.check(self.own, self.magic)
        self.assertEqual(failures, [])
        figures = {line.split()[0]: line.split()[1:] for line in lines}
        self.assertEqual(figures["cin_to_bases"], ["0.450", "0.450", "1.00"])
        self.assertEqual(figures["vdd_head_to_pin"], ["1.500", "1.500", "1.00"])
        self.assertEqual(figures["b1"], ["88.0", "86.0", "1.02"])

    def test_b1_capacitors_removed(self):
        def drop(line):
            words = line.split()
            if words[0].startswith("Cp") and "b1" in {pex_check.Netlist.net(n) for n in words[1:3]}:
                return None
            return line

        _, failures = pex_check.check(self.edited("own.spice", drop), self.magic)
        self.assertTrue(any(f.startswith("capacitance of b1 ") for f in failures), failures)
        self.assertTrue(any(f.startswith("coupling b1 to emit ") for f in failures), failures)

    def test_bases_on_rb_end(self):
        lines, failures = pex_check.check(self.edited("own.spice", bases_on_rb_end), self.magic)
        self.assertEqual([f.split()[0] for f in failures], ["cin_to_bases"])
        self.assertIn("40.450", [line for line in lines if line.startswith("cin_to_bases")][0])

    def test_magic_without_net(self):
        def drop(line):
            words = line.split()
            if words[0].startswith("C") and "outc" in {pex_check.Netlist.net(n) for n in words[1:3]}:
                return None
            return line

        with self.assertRaises(pex_check.CheckError):
            pex_check.check(self.own, self.edited("magic.spice", drop))

    def test_magic_without_coupling(self):
        magic = self.edited("magic.spice", lambda line: None if line.startswith("Cw1 ") else line)
        with self.assertRaises(pex_check.CheckError):
            pex_check.check(self.own, magic)

    def test_own_without_rl(self):
        own = self.edited("own.spice", lambda line: None if line.startswith("Xxrl ") else line)
        with self.assertRaises(pex_check.CheckError):
            pex_check.check(own, self.magic)

    def test_exit_codes(self):
        broken = self.edited("magic.spice", lambda line: None if line.startswith("Cw5 ") else line)
        far = self.edited("own.spice", bases_on_rb_end)
        for own, magic, code in [(self.own, self.magic, 0), (far, self.magic, 1), (self.own, broken, 1)]:
            with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
                self.assertEqual(pex_check.main(["--own", own, "--magic", magic]), code)


# WEAKNESSES FOUND BY PROBE

class Probed(unittest.TestCase):
    def test_trailing_end_accepted(self):
        subckts = pex.read_subckts([case("trailing_end.spice")])
        self.assertIn("lna_bias", subckts)

    def test_self_call_raises(self):
        with self.assertRaises(pex.PexError):
            pex.flatten_schematic(pex.read_subckts([case("self_call.spice")]), "loop")

    def test_kpex_device_of_parameters_only_raises(self):
        with self.assertRaises(pex.PexError):
            pex.read_kpex(case("kpex_params_only.spice"))

    def test_connected_with_edge_to_unlisted_node(self):
        self.assertTrue(pex.connected(["a", "b"], [("a", "x", 1.0), ("x", "b", 1.0)]))
        self.assertFalse(pex.connected(["a", "b"], [("a", "x", 1.0)]))

    def test_zero_ohm_is_a_short(self):
        ohm = pex_check.effective_resistance([("a", "m", 0.0), ("m", "b", 1.0)], ["a"], ["b"])
        self.assertAlmostEqual(ohm, 1.0)
        ohm = pex_check.effective_resistance([("m", "b", 1.0), ("a", "m", 0.0)], ["a"], ["b"])
        self.assertAlmostEqual(ohm, 1.0)

    def test_negative_resistor_raises(self):
        with self.assertRaises(pex_check.CheckError):
            pex_check.effective_resistance([("a", "b", -1.0)], ["a"], ["b"])

    def test_check_device_without_nodes_raises(self):
        with self.assertRaises(pex_check.CheckError):
            pex_check.Netlist(case("check_device_params_only.spice"))

    def test_two_subcircuits_raise(self):
        with self.assertRaises(pex_check.CheckError):
            pex_check.Netlist(case("check_two_subckts.spice"))

    def test_check_numbers_agree_with_pex(self):
        for text in ("1g", "5fF", "54.565u", "3meg"):
            with self.subTest(text=text):
                self.assertAlmostEqual(pex_check.spice_number(text), pex.spice_number(text))
        for text in ("nan", "inf", "-inf"):
            with self.subTest(text=text):
                with self.assertRaises(pex_check.CheckError):
                    pex_check.spice_number(text)


# SQUARE COUNTING AT A CUT COLUMN

class SquareCounting(unittest.TestCase):
    """KLayout's square counting on a 10 um Metal3 strap 87 um long, with the far 2 um as
    one port. The figures of doc/extraction.md come from these two cases."""

    def run_strap(self, with_cuts):
        import klayout.db as db
        import klayout.pex as kpx

        tech = kpx.RExtractorTech()
        for layer in (1, 2):
            conductor = kpx.RExtractorTechConductor()
            conductor.layer = layer
            conductor.resistance = 0.088
            conductor.algorithm = kpx.Algorithm.SquareCounting
            tech.add_conductor(conductor)
        via = kpx.RExtractorTechVia()
        via.cut_layer, via.bottom_conductor, via.top_conductor = 3, 2, 1
        via.resistance = 9.0 * 0.19 ** 2
        tech.add_via(via)
        strap = db.Region(db.Box(0, 0, 87000, 10000))
        column = db.Region(db.Box(0, 0, 400, 10000))
        cuts = db.Region()
        for k in range(24):
            cuts.insert(db.Box(105, 190 + k * 410, 295, 380 + k * 410))
        pin = db.Polygon(db.Box(85000, 0, 87000, 10000))
        start = db.Polygon(db.Box(0, 0, 400, 10000))
        if with_cuts:
            geometry, ports = {1: strap, 2: column, 3: cuts}, {1: [pin], 2: [start]}
        else:
            geometry, ports = {1: strap}, {1: [pin, start]}
        network = kpx.RNetExtractor(0.001).extract(tech, geometry, {}, ports)
        graph, names = {}, {}
        for node in network.each_node():
            internal = node.type() == kpx.RNodeType.Internal
            names[node.object_id()] = ("inner", len(names)) if internal else ("port", node.layer(), node.port_index())
        for element in network.each_element():
            pex.add_conductance(graph, names[element.a().object_id()], names[element.b().object_id()],
                                1.0 / element.resistance())
        pex.eliminate(graph, {key for key in graph if key[0] == "port"})
        return graph

    def test_strap_alone_counts_centre_to_centre(self):
        graph = self.run_strap(False)
        ohm = 1.0 / graph[("port", 1, 0)][("port", 1, 1)]
        # 85.8 um from the start column's centre to the pin's, 8.58 squares
        self.assertAlmostEqual(ohm, 0.755, delta=0.002)

    def test_cut_column_adds_spreading(self):
        graph = self.run_strap(True)
        ohm = 1.0 / graph[("port", 1, 0)][("port", 2, 0)]
        # 24 cuts 0.375 ohm and 85.8 um of strap centre to centre 0.755 ohm
        self.assertGreater(ohm, 0.375 + 0.755)
        self.assertAlmostEqual(ohm, 1.296, delta=0.01)


if __name__ == "__main__":
    unittest.main()
