#include <gtest/gtest.h>

#include "spice/deck.hh"
#include "util/fs.hh"

using namespace obtra;

TEST(Deck, FillsEveryPlaceholder) {
  Deck d("t.sp", "vdd vpwr 0 {vdd}\n.temp {temp_c}\n");
  EXPECT_EQ(d.expand({{"vdd", "1.8"}, {"temp_c", "25"}}), "vdd vpwr 0 1.8\n.temp 25\n");
}

TEST(Deck, UnfilledPlaceholderNamesTheTemplate) {
  Deck d("tran_arc.sp", "vdd vpwr 0 {vdd}\n");
  try {
    d.expand({});
    FAIL() << "no error";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("tran_arc.sp"), std::string::npos);
    EXPECT_NE(std::string(e.what()).find("{vdd}"), std::string::npos);
  }
}

TEST(Deck, UnknownParameterIsAnError) {
  Deck d("t.sp", "{a}");
  EXPECT_THROW(d.expand({{"a", "1"}, {"b", "2"}}), Error);
}

TEST(Deck, SpiceBraceExpressionsAreLeftAlone) {
  Deck d("t.sp", "r1 a b {R*2}\nc1 b 0 {cap}\n");
  EXPECT_EQ(d.expand({{"cap", "1f"}}), "r1 a b {R*2}\nc1 b 0 1f\n");
}

TEST(Deck, ShippedTemplatesExpand) {
  Deck d = Deck::fromTemplate("tran_arc_point.sp");
  EXPECT_THROW(d.expand({}), Error);
  EXPECT_THROW(Deck::fromTemplate("no_such_template.sp"), Error);
}
