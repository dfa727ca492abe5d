import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import flow_figures  # noqa: E402
from flow_figures import FigureMissing  # noqa: E402


def timing(setup, hold):
    return f"corner x\nStartpoint: a\n   5.1   slack (MET)\nworst slack max {setup}\nworst slack min {hold}\n"


ROUTE_LOG = """[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
Total wire length = 7577 um.
"""

LYRDB = """<?xml version='1.0' encoding='utf-8'?>
<report-database>
 <description>Main DRC Run Report at</description>
 <top-cell>sar_ctrl</top-cell>
 <categories>
  <category><name>M1.b</name></category>
 </categories>
 <cells><cell><name>sar_ctrl</name></cell></cells>
 <items>
  <item><category>'M1.b'</category><cell>sar_ctrl</cell><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>
  <item><category>'M1.b'</category><cell>sar_ctrl</cell><values><value>edge-pair: (5,0;6,0)/(5,1;6,1)</value></values></item>
 </items>
</report-database>
"""

LVSDB_MATCH = """#%lvsdb-klayout
J(
 W(sar_ctrl)
)
Z(
 X(sar_ctrl SAR_CTRL 1
  Z(
   N(92 297 1)
   P(0 3 1)
   X(118 4 1)
  )
 )
 X(sg13g2_inv_1 SG13G2_INV_1 1
  Z(
   N(1 2 1)
   D(1 1 1)
  )
 )
)
"""

LVSDB_MISMATCH = """#%lvsdb-klayout
J(
 W(sar_ctrl)
)
Z(
 X(sar_ctrl SAR_CTRL X
  L(
   M(E B('Net $423 is not matching any net from reference netlist'))
  )
  Z(
   N(119 46 0)
   N(233 () 0)
   X(2177 () 0)
   X(118 4 1)
  )
 )
 X(sg13g2_inv_1 SG13G2_INV_1 1
  Z(
   N(1 2 1)
  )
 )
)
"""

LOG_MATCH = "2026-12-25 19:42:57 +0000: Memory Usage (419956K) : INFO : Congratulations! Netlists match.\n"
LOG_DIFFER = "2026-12-25 19:43:59 +0000: Memory Usage (416892K) : ERROR : Netlists don't match\n"

POWER = """Annotated 1005 pin activities.
vcd          1005
unannotated     0
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           5.014477e-05 1.113214e-06 2.703187e-08 5.128502e-05  71.2%
Clock                5.997553e-06 6.746677e-06 3.743394e-09 1.274797e-05  17.7%
------------------------------------------------------------------------
Total                5.954953e-05 1.244204e-05 5.919778e-08 7.205077e-05 100.0%
                            82.6%        17.3%         0.1%
"""


class Slack(unittest.TestCase):
    def test_known(self):
        self.assertAlmostEqual(flow_figures.worst_slack({"slow": timing(4.8399, 0.3006)}), 0.3006)

    def test_worst_over_corners_either_order(self):
        slow, fast = timing(4.8399, 0.3006), timing(5.6784, 0.1266)
        self.assertAlmostEqual(flow_figures.worst_slack({"slow": slow, "fast": fast}), 0.1266)
        self.assertAlmostEqual(flow_figures.worst_slack({"fast": fast, "slow": slow}), 0.1266)
        self.assertAlmostEqual(flow_figures.worst_slack({"slow": timing(0.2, 3.0)}), 0.2)
        self.assertAlmostEqual(flow_figures.worst_slack({"slow": timing(3.0, 0.2)}), 0.2)

    def test_negative_stays_negative(self):
        found = flow_figures.worst_slack({"slow": timing(-1.25, 0.3), "fast": timing(2.0, -0.05)})
        self.assertAlmostEqual(found, -1.25)

    def test_missing(self):
        with self.assertRaises(FigureMissing):
            flow_figures.worst_slack({})
        with self.assertRaises(FigureMissing):
            flow_figures.worst_slack({"slow": ""})
        with self.assertRaises(FigureMissing):
            flow_figures.worst_slack({"slow": timing(1.0, 0.5), "fast": "worst slack max 2.0\n"})

    def test_garbled(self):
        with self.assertRaises(FigureMissing):
            flow_figures.worst_slack({"slow": "worst slack max INF\nworst slack min 0.2\n"})


class Routing(unittest.TestCase):
    def test_known_takes_the_last_iteration(self):
        self.assertEqual(flow_figures.route_violations(ROUTE_LOG), 3)

    def test_unfinished_or_missing(self):
        with self.assertRaises(FigureMissing):
            flow_figures.route_violations(ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""))
        with self.assertRaises(FigureMissing):
            flow_figures.route_violations("")
        with self.assertRaises(FigureMissing):
            flow_figures.route_violations("[INFO DRT-0198] Complete detail routing.\nNumber of violations = many\n")


class Drc(unittest.TestCase):
    def test_known(self):
        self.assertEqual(flow_figures.drc_markers(LYRDB), 2)

    def test_clean(self):
        start, end = LYRDB.index("<items>"), LYRDB.index("</items>")
        self.assertEqual(flow_figures.drc_markers(LYRDB[:start] + "<items>\n " + LYRDB[end:]), 0)

    def test_missing_or_garbled(self):
        for text in ("", LYRDB[:300], LYRDB.replace("report-database", "netlist"),
                     LYRDB.replace(LYRDB[LYRDB.index(" <items>"):LYRDB.index("</report")], "")):
            with self.assertRaises(FigureMissing):
                flow_figures.drc_markers(text)


class Lvs(unittest.TestCase):
    def test_match(self):
        self.assertEqual(flow_figures.lvs_errors(LVSDB_MATCH, LOG_MATCH), 0)

    def test_mismatch_counts_unmatched_entries(self):
        self.assertEqual(flow_figures.lvs_errors(LVSDB_MISMATCH, LOG_DIFFER), 4)

    def test_verdict_must_agree(self):
        with self.assertRaises(FigureMissing):
            flow_figures.lvs_errors(LVSDB_MATCH, LOG_DIFFER)
        with self.assertRaises(FigureMissing):
            flow_figures.lvs_errors(LVSDB_MISMATCH, LOG_MATCH)

    def test_missing_or_garbled(self):
        for lvsdb, log in (("", LOG_MATCH), (LVSDB_MATCH, ""), (LVSDB_MATCH[:40], LOG_MATCH),
                           ("garbage\n" + LVSDB_MATCH, LOG_MATCH)):
            with self.assertRaises(FigureMissing):
                flow_figures.lvs_errors(lvsdb, log)


class Power(unittest.TestCase):
    def test_known(self):
        self.assertAlmostEqual(flow_figures.total_power_uw(POWER), 72.05077)
        self.assertEqual(flow_figures.unannotated_pins(POWER), 0)

    def test_missing_or_garbled(self):
        for text in ("", POWER.replace("Total                5.95", "Total                x.95"),
                     POWER.split("Group")[0]):
            with self.assertRaises(FigureMissing):
                flow_figures.total_power_uw(text)
        with self.assertRaises(FigureMissing):
            flow_figures.unannotated_pins("Annotated 36 pin activities.\n")


if __name__ == "__main__":
    unittest.main()


class InputAntennas(unittest.TestCase):
    CASES = os.path.join(os.path.dirname(__file__), "cases", "flow_netlist")

    def count(self, name):
        with open(os.path.join(self.CASES, name)) as handle:
            return flow_figures.input_antenna_cells(handle.read())

    def test_diode_on_an_internal_net_is_not_counted(self):
        self.assertEqual(self.count("clean.v"), 0)

    def test_diode_on_clk(self):
        self.assertEqual(self.count("antenna_on_clk.v"), 1)

    def test_diodes_on_pd_and_on_comp_over_several_lines(self):
        self.assertEqual(self.count("antenna_on_pd_and_comp.v"), 2)

    def test_missing_input_fails(self):
        with self.assertRaises(FigureMissing):
            self.count("no_comp_input.v")

    def test_other_module_fails(self):
        with self.assertRaises(FigureMissing):
            self.count("other_top.v")

    def test_unnamed_pin_fails(self):
        with self.assertRaises(FigureMissing):
            self.count("unnamed_pin.v")

    def test_empty_netlist_fails(self):
        with self.assertRaises(FigureMissing):
            flow_figures.input_antenna_cells("")
