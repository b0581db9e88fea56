#include <gtest/gtest.h>

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "TestPaths.hh"

#include "char/ArcChar.hh"
#include "char/Arcs.hh"
#include "char/Assemble.hh"
#include "char/CellNetlist.hh"
#include "char/Characterizer.hh"
#include "char/ConstraintChar.hh"
#include "char/LeakageChar.hh"
#include "liberty/FuncExpr.hh"
#include "liberty/LibertyReader.hh"
#include "util/Error.hh"

namespace aproscal {
namespace {

TEST(FuncExpr, ParsesLibertyOperators) {
  FuncExpr f = FuncExpr::parse("(A) | (!SLEEP_B)", "t");
  EXPECT_TRUE(f.eval({{"A", false}, {"SLEEP_B", false}}));
  EXPECT_FALSE(f.eval({{"A", false}, {"SLEEP_B", true}}));
  EXPECT_TRUE(FuncExpr::parse("A B", "t").eval({{"A", true}, {"B", true}}));
  EXPECT_FALSE(FuncExpr::parse("A'", "t").eval({{"A", true}}));
  EXPECT_TRUE(FuncExpr::parse("A^B", "t").eval({{"A", true}, {"B", false}}));
  EXPECT_TRUE(FuncExpr::parse("A+B*C", "t").eval({{"A", false}, {"B", true}, {"C", true}}));
  EXPECT_EQ(FuncExpr::parse("(!SLEEP&A)", "t").variables(),
            (std::vector<std::string>{"SLEEP", "A"}));
  EXPECT_THROW(FuncExpr::parse("(A&", "t"), Error);
  EXPECT_THROW(FuncExpr::parse("A)", "t"), Error);
}

class KitCells : public ::testing::Test {
protected:
  static void SetUpTestSuite() {
    std::set<std::string> cells(lpflowCells().begin(), lpflowCells().end());
    kit_ = new Library(readLiberty(kitTtLib(), cells));
  }
  static void TearDownTestSuite() { delete kit_; }
  static Library *kit_;
};
Library *KitCells::kit_ = nullptr;

TEST_F(KitCells, DerivedArcsMatchTheKitForAllEightCells) {
  size_t delay_arcs = 0;
  for (const Cell &c : kit_->cells) {
    std::vector<DerivedArc> arcs = deriveArcs(c);
    EXPECT_TRUE(diffArcLists(arcs, c).empty()) << c.name;
    for (const DerivedArc &a : arcs) delay_arcs += a.isDelay();
  }
  // 3 inverters, the buffer, two arcs on each of the three isolation cells,
  // D->Q and SLEEP_B->Q on the latch.
  EXPECT_EQ(delay_arcs, 12u);
}

TEST_F(KitCells, DerivationDetails) {
  std::vector<DerivedArc> iso = deriveArcs(*kit_->cell("sky130_fd_sc_hd__lpflow_inputiso1n_1"));
  ASSERT_EQ(iso.size(), 2u);
  EXPECT_EQ(iso[0].related_pin, "A");
  EXPECT_EQ(iso[0].timing_sense, "positive_unate");
  EXPECT_TRUE(iso[0].side.at("SLEEP_B"));
  EXPECT_EQ(iso[1].timing_sense, "negative_unate");
  EXPECT_FALSE(iso[1].side.at("A"));
  std::vector<DerivedArc> latch = deriveArcs(*kit_->cell("sky130_fd_sc_hd__lpflow_inputisolatch_1"));
  std::vector<std::string> types;
  for (const DerivedArc &a : latch) types.push_back(a.pin + ":" + a.timing_type);
  EXPECT_EQ(types, (std::vector<std::string>{"Q:combinational", "Q:rising_edge",
                                             "D:setup_falling", "D:hold_falling",
                                             "SLEEP_B:min_pulse_width"}));
  EXPECT_EQ(latch[1].timing_sense, "non_unate");
}

// The kit's positive-edge flop: arcs from its ff group match the kit's
// list; its storage view; every CLK/D/Q state leaks; the quiet states.
TEST(KitFlop, ArcsStorageLeakageAndQuietStates) {
  Library kit = readLiberty(kitTtLib(), {"sky130_fd_sc_hd__dfxtp_1"});
  const Cell &ff = *kit.cell("sky130_fd_sc_hd__dfxtp_1");
  ASSERT_TRUE(ff.ff.has_value());
  EXPECT_EQ(ff.ff->clocked_on, "CLK");
  EXPECT_EQ(ff.ff->next_state, "D");
  std::vector<DerivedArc> arcs = deriveArcs(ff);
  EXPECT_TRUE(diffArcLists(arcs, ff).empty());
  std::vector<std::string> types;
  for (const DerivedArc &a : arcs) types.push_back(a.pin + ":" + a.timing_type);
  EXPECT_EQ(types, (std::vector<std::string>{"Q:rising_edge", "D:setup_rising", "D:hold_rising",
                                             "CLK:min_pulse_width"}));
  std::optional<Storage> st = storageOf(ff);
  ASSERT_TRUE(st.has_value());
  EXPECT_TRUE(st->flop);
  EXPECT_TRUE(st->active_high);
  EXPECT_EQ(st->data + st->clock + st->out, "DCLKQ");
  EXPECT_EQ(leakageStates(ff).size(), 8u);  // no state is forbidden in a flop
  std::map<std::string, bool> side;
  EXPECT_TRUE(quietState(ff, "CLK", &side));
  EXPECT_FALSE(side.at("D"));
  EXPECT_TRUE(quietState(ff, "D", &side));
  EXPECT_TRUE(side.at("CLK"));
  EXPECT_FALSE(storageOf(*readLiberty(kitTtLib(), {kInv}).cell(kInv)).has_value());
}

// Complementary outputs: the flop dfxbp_1 and the latches dlxbp_1 and
// dlxbn_1 (enabled low) give Q_N its delay arcs (the latch's data arc
// negative) and keep the checks on Q; Q_N's benches drive inverted data.
TEST(KitStorage, ComplementOutputsAndALatchEnabledLow) {
  const std::vector<std::string> names = {"sky130_fd_sc_hd__dfxbp_1", "sky130_fd_sc_hd__dlxbp_1",
                                          "sky130_fd_sc_hd__dlxbn_1"};
  Library kit = readLiberty(kitTtLib(), {names.begin(), names.end()});
  for (const std::string &n : names) {
    const Cell &c = *kit.cell(n);
    std::vector<DerivedArc> arcs = deriveArcs(c);
    EXPECT_TRUE(diffArcLists(arcs, c).empty()) << n;
    std::optional<Storage> st = storageOf(c);
    ASSERT_TRUE(st.has_value());
    EXPECT_EQ(st->out + "," + st->out_n, "Q,Q_N") << n;
    int checks = 0;
    for (const DerivedArc &a : arcs) {
      checks += a.isDelay() ? 0 : 1;
      EXPECT_NE(a.related_output_pin, "Q_N") << n << " " << a.id();
      EXPECT_EQ(isComplementOutput(c, a), a.pin == "Q_N") << n << " " << a.id();
      bool data_arc = a.pin == "Q_N" && a.timing_type == "combinational";
      EXPECT_TRUE(!data_arc || a.timing_sense == "negative_unate") << n << " " << a.id();
    }
    EXPECT_EQ(checks, 3) << n;
  }
  EXPECT_FALSE(storageOf(*kit.cell("sky130_fd_sc_hd__dlxbn_1"))->active_high);
}

// The kit's enable flops: next_state "(D&DE) | (IQ&!DE)" read as D muxed
// with the state by DE; their arcs match the kit's lists (no `when`: one
// state sensitizes each); the clock's and D's arcs hold DE at 1, DE's own
// checks leave D to the bench; leakage over CLK, D, DE and Q; the quiet
// states of CLK, D and DE.
TEST(KitEnableFlop, ArcsFromTheMuxedNextState) {
  Library kit = readLiberty(kitTtLib(), {"sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__edfxbp_1"});
  const std::vector<std::string> want = {"Q:rising_edge",  "D:setup_rising",
                                         "D:hold_rising",  "DE:setup_rising",
                                         "DE:hold_rising", "CLK:min_pulse_width"};
  for (const char *name : {"sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__edfxbp_1"}) {
    const Cell &c = *kit.cell(name);
    ASSERT_EQ(c.ff->next_state, "(D&DE) | (IQ&!DE)") << name;
    std::optional<Storage> st = storageOf(c);
    ASSERT_TRUE(st.has_value()) << name;
    EXPECT_EQ(st->data + "," + st->enable + "," + st->clock + "," + st->out, "D,DE,CLK,Q");
    EXPECT_TRUE(st->flop && st->active_high && st->enable_high) << name;
    std::vector<DerivedArc> arcs = deriveArcs(c);
    EXPECT_TRUE(diffArcLists(arcs, c).empty()) << name;
    EXPECT_TRUE(defaultArcs(arcs).empty()) << name;
    std::vector<std::string> types;
    for (const DerivedArc &a : arcs) {
      types.push_back(a.pin + ":" + a.timing_type);
      EXPECT_TRUE(a.when.empty()) << name << " " << a.id();
      std::map<std::string, bool> captures = {{"DE", true}}, none;
      EXPECT_EQ(a.side, a.pin == "DE" ? none : captures) << name << " " << a.id();
    }
    std::vector<std::string> types_want = want;
    if (!st->out_n.empty()) types_want.push_back("Q_N:rising_edge");
    EXPECT_EQ(types, types_want) << name;
    EXPECT_EQ(leakageStates(c).size(), 16u) << name;  // CLK, D, DE, Q: the kit's 16
  }
  EXPECT_EQ(storageOf(*kit.cell("sky130_fd_sc_hd__edfxbp_1"))->out_n, "Q_N");
  const Cell &ff = *kit.cell("sky130_fd_sc_hd__edfxtp_1");
  std::map<std::string, bool> side;
  ASSERT_TRUE(quietState(ff, "CLK", &side));
  EXPECT_EQ(side, (std::map<std::string, bool>{{"D", false}, {"DE", true}}));
  ASSERT_TRUE(quietState(ff, "D", &side));
  EXPECT_EQ(side, (std::map<std::string, bool>{{"CLK", true}, {"DE", true}}));
  ASSERT_TRUE(quietState(ff, "DE", &side));
  EXPECT_EQ(side, (std::map<std::string, bool>{{"CLK", true}, {"D", false}}));
  // A check the kit lists and the derivation lost is a difference.
  std::vector<DerivedArc> fewer;
  for (const DerivedArc &a : deriveArcs(ff))
    if (!(a.pin == "DE" && a.timing_type == "hold_rising")) fewer.push_back(a);
  std::vector<std::string> d = diffArcLists(fewer, ff);
  ASSERT_EQ(d.size(), 1u);
  EXPECT_NE(d[0].find("DE"), std::string::npos);
}

// The mux is read by evaluation: an enable active low is taken; a
// next_state of several pins of another form stays refused.
TEST(KitEnableFlop, OtherNextStatesOfSeveralPins) {
  Library kit = readLiberty(kitTtLib(), {"sky130_fd_sc_hd__edfxtp_1"});
  Cell c = *kit.cell("sky130_fd_sc_hd__edfxtp_1");
  c.ff->next_state = "(IQ&DE) | (!DE&D)";
  std::optional<Storage> low = storageOf(c);
  ASSERT_TRUE(low.has_value());
  EXPECT_EQ(low->data + "," + low->enable, "D,DE");
  EXPECT_FALSE(low->enable_high);
  for (const char *next : {"D&DE", "(D&DE) | (IQ&DE)", "D^DE^IQ"}) {
    c.ff->next_state = next;
    try {
      storageOf(c);
      ADD_FAILURE() << next << " was not refused";
    } catch (const Unsupported &u) {
      EXPECT_EQ(u.reason(), "next_state_several_pins") << next;
    }
  }
}

// What the enable flop's checks expect at Q, from its next_state: D's
// checks capture (DE at 1); DE rising captures D in setup and holds in
// hold, DE falling the other way round; D differs from the state held.
TEST(KitEnableFlop, CheckOutcomesFromTheNextState) {
  Library kit = readLiberty(kitTtLib(), {"sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__dfxtp_1"});
  const Cell &ff = *kit.cell("sky130_fd_sc_hd__edfxtp_1");
  auto outcome = [&](const Cell &cell, CheckKind kind, const std::string &pin, bool rises,
                     bool data_high) {
    CheckCase c;
    c.kind = kind;
    c.pin = pin;
    c.rises = rises;
    c.data_high = data_high;
    QOutcome q = flopOutcome(cell, c);
    return std::string(q.before ? "1" : "0") + (q.after ? "1" : "0");
  };
  for (const Cell *cell : std::vector<const Cell *>{&ff, kit.cell("sky130_fd_sc_hd__dfxtp_1")}) {
    EXPECT_EQ(outcome(*cell, CheckKind::Setup, "D", true, true), "01") << cell->name;
    EXPECT_EQ(outcome(*cell, CheckKind::Hold, "D", true, true), "10") << cell->name;
    EXPECT_EQ(outcome(*cell, CheckKind::MinPulseWidth, "CLK", false, true), "10") << cell->name;
  }
  EXPECT_EQ(outcome(ff, CheckKind::Setup, "DE", true, true), "01");    // captures D
  EXPECT_EQ(outcome(ff, CheckKind::Setup, "DE", true, false), "10");
  EXPECT_EQ(outcome(ff, CheckKind::Setup, "DE", false, true), "00");   // holds Q
  EXPECT_EQ(outcome(ff, CheckKind::Hold, "DE", true, true), "00");     // old DE 0 holds
  EXPECT_EQ(outcome(ff, CheckKind::Hold, "DE", false, false), "10");   // old DE 1 captures
  EXPECT_THROW(outcome(ff, CheckKind::Setup, "CLK", true, true), Error);
}

// Several side states sensitize a21oi_1's B1->Y: one conditional arc per
// state and the default (the kit lists only the default); xor2_1 splits
// each input by sense with no `when`, as the kit does.
TEST(KitCombinational, ConditionalArcsDefaultsAndSenseSplit) {
  Library kit = readLiberty(kitTtLib(), {"sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__xor2_1"});
  const Cell &aoi = *kit.cell("sky130_fd_sc_hd__a21oi_1");
  std::vector<DerivedArc> arcs = deriveArcs(aoi);
  EXPECT_TRUE(diffArcLists(arcs, aoi).empty());
  int b1 = 0;
  for (const DerivedArc &a : arcs)
    if (a.related_pin == "B1") {
      ++b1;
      EXPECT_FALSE(a.when.empty());
      EXPECT_FALSE(a.side.at("A1") && a.side.at("A2"));  // A1&A2 holds Y low
    }
  EXPECT_EQ(b1, 3);
  std::vector<DerivedArc> defaults = defaultArcs(arcs);
  ASSERT_EQ(defaults.size(), 1u);
  EXPECT_EQ(defaults[0].related_pin, "B1");
  EXPECT_TRUE(defaults[0].when.empty());
  EXPECT_TRUE(defaults[0].side.empty());
  const Cell &xr = *kit.cell("sky130_fd_sc_hd__xor2_1");
  std::vector<DerivedArc> x = deriveArcs(xr);
  EXPECT_TRUE(diffArcLists(x, xr).empty());
  ASSERT_EQ(x.size(), 4u);
  EXPECT_EQ(x[0].timing_sense, "positive_unate");
  EXPECT_EQ(x[1].timing_sense, "negative_unate");
  EXPECT_TRUE(x[0].when.empty() && defaultArcs(x).empty());
  // A derived unconditional arc the reference lacks is still a difference.
  Cell fewer = xr;
  fewer.pin("X")->timing.pop_back();
  EXPECT_EQ(diffArcLists(x, fewer).size(), 1u);
}

// The default arc copies the state with the largest mean delay and keeps
// the spread of the states at the grid's middle point.
TEST(DefaultArcs, WorstStateIsCopiedWithoutWhen) {
  auto arc = [](const std::string &when, double d) {
    TimingArc t;
    t.related_pin = "B1";
    t.timing_sense = "negative_unate";
    t.when = when;
    Table x;
    x.index_1 = {1e-11, 2e-11, 3e-11};
    x.index_2 = {1e-15, 2e-15, 3e-15};
    x.values.assign(9, d);
    t.setTable("cell_rise", x);
    t.setTable("cell_fall", x);
    return t;
  };
  Cell c;
  c.name = "c";
  Pin y;
  y.name = "Y";
  y.direction = "output";
  y.timing = {arc("!A1&!A2", 40e-12), arc("!A1&A2", 50e-12), arc("A1&!A2", 45e-12)};
  c.pins.push_back(y);
  DerivedArc d;
  d.pin = "Y";
  d.related_pin = "B1";
  d.timing_type = "combinational";
  d.timing_sense = "negative_unate";
  std::vector<DefaultArc> info = addDefaultArcs(c, {d});
  ASSERT_EQ(info.size(), 1u);
  EXPECT_EQ(info[0].worst_when, "!A1&A2");
  EXPECT_EQ(info[0].states, 3);
  EXPECT_NEAR(info[0].spread_rise, 0.25, 1e-12);
  const TimingArc &def = c.pin("Y")->timing.back();
  EXPECT_TRUE(def.when.empty());
  EXPECT_DOUBLE_EQ(def.table("cell_rise")->values[4], 50e-12);
  c.pin("Y")->timing.resize(1);  // one state left: no default can be made
  EXPECT_THROW(addDefaultArcs(c, {d}), Error);
}

TEST_F(KitCells, DiffReportsAMissingArc) {
  Cell c = *kit_->cell(kGate);
  std::vector<DerivedArc> arcs = deriveArcs(c);
  arcs.pop_back();
  std::vector<std::string> d = diffArcLists(arcs, c);
  ASSERT_EQ(d.size(), 1u);
  EXPECT_NE(d[0].find("SLEEP->X"), std::string::npos);
}

TEST_F(KitCells, LeakageStatesAndQuietStates) {
  const Cell &latch = *kit_->cell("sky130_fd_sc_hd__lpflow_inputisolatch_1");
  EXPECT_EQ(leakageStates(latch).size(), 6u);  // SLEEP_B=1 forces Q = D
  EXPECT_EQ(leakageStates(*kit_->cell("sky130_fd_sc_hd__lpflow_isobufsrc_4")).size(), 4u);
  std::map<std::string, bool> side;
  EXPECT_TRUE(quietState(*kit_->cell(kGate), "A", &side));
  EXPECT_TRUE(side.at("SLEEP"));
  EXPECT_FALSE(quietState(*kit_->cell(kInv), "A", &side));
  EXPECT_TRUE(quietState(latch, "D", &side));
  EXPECT_FALSE(side.at("SLEEP_B"));
}

TEST(BenchPorts, DutNodesAndPortMap) {
  Cell c;
  c.name = "iso";
  c.pg_pins = {PgPin{}, PgPin{}};
  c.pg_pins[0].name = "VPWR";
  c.pg_pins[1].name = "VGND";
  for (const char *n : {"A", "SLEEP", "X", "Y"}) {
    Pin p;
    p.name = n;
    p.direction = (n[0] == 'X' || n[0] == 'Y') ? "output" : "input";
    c.pins.push_back(p);
  }
  auto node_of = [](const Pin &p) { return dutNode(p, "X", "A"); };
  std::vector<std::pair<std::string, std::string>> want = {
      {"VPWR", "vpwr"}, {"VGND", "vgnd"}, {"A", "in"},
      {"SLEEP", "s_sleep"}, {"X", "out"}, {"Y", "o_y"}};
  EXPECT_EQ(Bench::portMap(c, node_of), want);
  EXPECT_EQ(shortCellName("sky130_fd_sc_hd__lpflow_isobufsrc_4"), "lpflow_isobufsrc_4");
  EXPECT_EQ(shortCellName("other"), "other");
  EXPECT_EQ(bareCellName("sky130_fd_sc_hd__lpflow_isobufsrc_4"), "isobufsrc_4");
  EXPECT_EQ(bareCellName("other"), "other");
}

TEST(CellNetlist, SubcircuitsOfTheFileThatACellCallsFollowIt) {
  const std::string text =
      ".subckt leaf A Y VDD VSS\n"
      "X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n"
      ".ends\n"
      ".subckt mid A Y VDD VSS\n"
      "Xl0 A n1 VDD VSS leaf\n"
      "Xl1 n1 Y VDD VSS leaf\n"
      ".ends\n"
      ".subckt top A\n"
      "+ Y VDD VSS\n"
      "Xm A Y VDD VSS mid\n"
      ".ends\n"
      ".subckt unused A\n"
      ".ends\n";
  CellNetlist top = parseCellNetlist(text, "top", "test");
  EXPECT_EQ(top.ports, (std::vector<std::string>{"A", "Y", "VDD", "VSS"}));
  // The continuation joined (its '+' replaced by a space).
  EXPECT_EQ(top.text, ".subckt top A  Y VDD VSS\nXm A Y VDD VSS mid\n.ends\n");
  EXPECT_TRUE(top.usesPort("VSS"));
  // mid, then leaf once; the device model is the model include's.
  EXPECT_EQ(top.dependencies,
            ".subckt mid A Y VDD VSS\nXl0 A n1 VDD VSS leaf\nXl1 n1 Y VDD VSS leaf\n.ends\n"
            ".subckt leaf A Y VDD VSS\n"
            "X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n.ends\n");
  EXPECT_EQ(parseCellNetlist(text, "leaf", "test").dependencies, "");
  EXPECT_THROW(parseCellNetlist(text, "absent", "test"), Error);
}

TEST(KitUntimed, NoArcsOneStateWithoutInputsAndQuietPins) {
  Library kit = readLiberty(kitTtLib(), {"sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__diode_2",
                                         "sky130_fd_sc_hd__macro_sparecell"});
  const Cell &conb = *kit.cell("sky130_fd_sc_hd__conb_1");
  const Cell &diode = *kit.cell("sky130_fd_sc_hd__diode_2");
  for (const Cell &c : kit.cells) EXPECT_TRUE(deriveArcs(c).empty()) << c.name;
  // Outputs tied inside the cell: one state, with no `when`.
  std::vector<std::map<std::string, bool>> states = leakageStates(conb);
  ASSERT_EQ(states.size(), 1u);
  EXPECT_TRUE(states[0].empty());
  EXPECT_EQ(whenString({}, states[0]), "");
  EXPECT_EQ(leakageStates(diode).size(), 2u);
  std::map<std::string, bool> side = {{"stale", true}};
  EXPECT_TRUE(quietState(diode, "DIODE", &side));  // no output to move
  EXPECT_TRUE(side.empty());
}

TEST(Assemble, CellWithoutInputsGetsCellLeakagePowerAlone) {
  Cell c;
  LeakageResult one;
  one.total = 3e-12;
  setLeakage(c, {one});
  EXPECT_TRUE(c.leakage_power.empty());
  ASSERT_TRUE(c.cell_leakage_power.has_value());
  EXPECT_DOUBLE_EQ(*c.cell_leakage_power, 3e-12);
  LeakageResult lo, hi;
  lo.when = "!A";
  lo.total = 1e-12;
  hi.when = "A";
  hi.total = 3e-12;
  setLeakage(c, {lo, hi});
  ASSERT_EQ(c.leakage_power.size(), 2u);
  EXPECT_EQ(c.leakage_power[1].when, "A");
  EXPECT_DOUBLE_EQ(*c.cell_leakage_power, 2e-12);
}

TEST(ConstraintChar, CheckKindFromTimingType) {
  EXPECT_EQ(checkKindOf("setup_falling"), CheckKind::Setup);
  EXPECT_EQ(checkKindOf("hold_falling"), CheckKind::Hold);
  EXPECT_EQ(checkKindOf("min_pulse_width"), CheckKind::MinPulseWidth);
}

}  // namespace
}  // namespace aproscal
