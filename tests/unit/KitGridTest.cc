// kitGridSubset: a refined library's every k-th point under the kit's
// template is the kit-grid library; the refined templates go away; tables
// already on a kit template stay as they are; a table of the wrong size is
// an error.
#include <gtest/gtest.h>

#include "char/Characterizer.hh"
#include "char/KitGrid.hh"
#include "util/Error.hh"

namespace aproscal {
namespace {

Library refinedLibrary() {
  Library lib;
  lib.name = "r2";
  lib.templates.push_back({"lu_table_template", "del_1_3_3", {"a", "b"}, {"1, 2, 3", "1, 2, 3"}});
  lib.templates.push_back(
      {"lu_table_template", "del_1_3_3_5x5", {"a", "b"}, {"1, 2, 3, 4, 5", "1, 2, 3, 4, 5"}});
  lib.templates.push_back({"lu_table_template", "constraint_3_0_1", {"a"}, {"1, 2, 3"}});
  Cell c;
  c.name = "inv";
  Pin y;
  y.name = "Y";
  TimingArc a;
  a.related_pin = "A";
  Table t;
  t.template_name = "del_1_3_3_5x5";
  t.index_1 = refineGrid({1.0, 4.0, 16.0}, 2);
  t.index_2 = refineGrid({2.0, 8.0, 32.0}, 2);
  for (size_t i = 0; i < 5; ++i)
    for (size_t j = 0; j < 5; ++j) t.values.push_back(10.0 * i + j);
  a.setTable("cell_rise", t);
  Table check;
  check.template_name = "constraint_3_0_1";
  check.index_1 = {1.0, 2.0, 3.0};
  check.values = {0.1, 0.2, 0.3};
  a.setTable("rise_constraint", check);
  y.timing.push_back(a);
  c.pins.push_back(y);
  lib.cells.push_back(c);
  return lib;
}

TEST(KitGrid, EveryKthPointUnderTheKitTemplate) {
  Library kit = kitGridSubset(refinedLibrary(), 2, "kit");
  EXPECT_EQ(kit.name, "kit");
  const Table *t = kit.cells[0].pins[0].timing[0].table("cell_rise");
  ASSERT_NE(t, nullptr);
  EXPECT_EQ(t->template_name, "del_1_3_3");
  EXPECT_EQ(t->index_1, (std::vector<double>{1.0, 4.0, 16.0}));
  EXPECT_EQ(t->index_2, (std::vector<double>{2.0, 8.0, 32.0}));
  EXPECT_EQ(t->values, (std::vector<double>{0, 2, 4, 20, 22, 24, 40, 42, 44}));
  const Table *c = kit.cells[0].pins[0].timing[0].table("rise_constraint");
  EXPECT_EQ(c->values, (std::vector<double>{0.1, 0.2, 0.3}));
  EXPECT_EQ(kit.tableTemplate("del_1_3_3_5x5"), nullptr);
  EXPECT_NE(kit.tableTemplate("del_1_3_3"), nullptr);
  EXPECT_NE(kit.tableTemplate("constraint_3_0_1"), nullptr);
}

TEST(KitGrid, WrongSizeIsAnError) {
  EXPECT_THROW(kitGridSubset(refinedLibrary(), 3, "kit"), Error);
  EXPECT_THROW(kitGridSubset(refinedLibrary(), 1, "kit"), Error);
}

}  // namespace
}  // namespace aproscal
