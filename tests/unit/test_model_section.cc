// The model section a deck loads: exactly the named .lib section of the kit's library, include
// paths absolute, keyed by the content of everything it reads; and, with the kit's models, the
// same measures to the printed digit as the whole library for every kind of deck Obtra runs
// (transient arc, DC device sweep, leakage operating point, ring, N_leak ring) at tt and ss.
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>

#include "charz/leak_ring.hh"
#include "charz/library.hh"
#include "charz/ring.hh"
#include "dev/sweep.hh"
#include "spice/model_section.hh"
#include "util/fs.hh"

#include "cases.hh"

using namespace obtra;
namespace fs = std::filesystem;

namespace {

std::string casesModels() { return std::string(OBTRA_SOURCE_DIR) + "/tests/cases/models"; }

}  // namespace

TEST(ModelSection, HoldsTheNamedSectionWithAbsoluteIncludes) {
  ModelSection s = readModelSection(casesModels() + "/lib.spice", "tt");
  EXPECT_EQ(s.text.rfind(".lib tt\n", 0), 0u) << s.text;
  EXPECT_NE(s.text.find(".endl tt\n"), std::string::npos);
  EXPECT_EQ(s.text.find("corner_factor=2"), std::string::npos);  // nothing of ss
  EXPECT_NE(s.text.find(".include \"" + casesModels() + "/inc/a.spice\""), std::string::npos) << s.text;
  EXPECT_NE(s.text.find(".include \"" + casesModels() + "/inc/shared.spice\""), std::string::npos) << s.text;
  // a.spice's own include stays relative to a.spice: b.spice is read from inc/.
  ASSERT_EQ(s.files.size(), 3u);
  EXPECT_EQ(s.files[1], casesModels() + "/inc/b.spice");
  EXPECT_NE(s.content_hash, readModelSection(casesModels() + "/lib.spice", "ss").content_hash);
}

TEST(ModelSection, KeyFollowsContentNotPlace) {
  std::string a = tempDir("models"), b = tempDir("models");
  fs::copy(casesModels(), a, fs::copy_options::recursive);
  fs::copy(casesModels(), b, fs::copy_options::recursive);
  const std::string h0 = readModelSection(casesModels() + "/lib.spice", "tt").content_hash;
  EXPECT_EQ(readModelSection(a + "/lib.spice", "tt").content_hash, h0);  // moved: same key
  // A nested include changed (a kit update): a new key, and a new section file beside the old one.
  std::string old_file = writeModelSection(readModelSection(b + "/lib.spice", "tt"), b + "/out");
  writeFileAtomic(b + "/inc/b.spice", ".param pb=2.5\n");
  ModelSection changed = readModelSection(b + "/lib.spice", "tt");
  EXPECT_NE(changed.content_hash, h0);
  std::string new_file = writeModelSection(changed, b + "/out");
  EXPECT_NE(new_file, old_file);
  EXPECT_TRUE(fileExists(old_file));
  EXPECT_EQ(readFile(new_file), changed.text);
  // ss does not read b.spice: its key stays.
  EXPECT_EQ(readModelSection(b + "/lib.spice", "ss").content_hash,
            readModelSection(casesModels() + "/lib.spice", "ss").content_hash);
  EXPECT_NE(wholeLibraryHash(b + "/lib.spice"), wholeLibraryHash(casesModels() + "/lib.spice"));
  fs::remove_all(a);
  fs::remove_all(b);
}

TEST(ModelSection, UnknownSectionAndMissingIncludeAreErrorsNamingTheFile) {
  try {
    readModelSection(casesModels() + "/lib.spice", "nokit");
    FAIL() << "no error";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("no section 'nokit'"), std::string::npos) << e.what();
    EXPECT_NE(std::string(e.what()).find("lib.spice"), std::string::npos) << e.what();
  }
  std::string d = tempDir("models");
  fs::copy(casesModels(), d, fs::copy_options::recursive);
  fs::remove(d + "/inc/b.spice");
  try {
    readModelSection(d + "/lib.spice", "tt");
    FAIL() << "no error";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("inc/b.spice"), std::string::npos) << e.what();
  }
  fs::remove_all(d);
}

// Every deck kind at tt and ss, once with the kit's whole sky130.lib.spice and once with the
// section file: identical measures, to every digit ngspice prints.
TEST(ModelSection, EveryDeckKindMeasuresTheSameAsTheWholeLibrary) {
  REQUIRE_PDK_ROOT(root);
  Pdk pdk(root);
  std::string dir = tempDir("models");
  auto options = [&](bool sections) {
    RunnerOptions o;
    o.progress = false;
    o.use_cache = false;
    o.model_sections = sections;
    o.work_dir = dir + (sections ? "/section" : "/whole");
    return o;
  };
  Runner whole(options(false)), section(options(true));
  for (std::string corner : {"tt", "ss"}) {
    std::vector<Batch> batches;
    LibraryRequest req;
    req.cond.corner = corner;
    req.cond.temp_c = 47;
    req.cond.vdd = 1.71;
    req.cells = {"inv_1"};
    CellSetup inv = makeSetup(pdk, req, "inv_1");
    Arc arc = cellArcs(*inv.shipped->cell(inv.fullName())).at(0);
    batches.push_back(arcBatch(inv, arc, {{50e-12, 5e-15, 47, 1.71}, {400e-12, 40e-15, 47, 1.71}}));
    std::vector<std::string> whens;
    batches.push_back(leakageBatch(makeSetup(pdk, req, "nand2_1"), &whens));
    SweepGrid g;
    g.temps_c = {47};
    g.vsb = {0, 0.3};
    g.vds = {0.9, 1.8};
    g.vgs = {0.2, 1.0, 1.8};
    batches.push_back(sweepBatch(pdk, findDevice(twinDevices(pdk), "pfet_01v8_hvt", 1.0, 0.15), corner, g));
    RingSpec ring;
    ring.corner = corner;
    ring.stages = 4;
    batches.push_back(ringBatch(pdk, ring, {{47, 1.71}}));
    LeakRingSpec leak;
    leak.corner = corner;
    batches.push_back(leakRingBatch(pdk, leak, {{90, 1.8}}));
    std::vector<const Batch*> ptrs;
    for (auto& b : batches) ptrs.push_back(&b);
    auto a = whole.runAll(ptrs), b = section.runAll(ptrs);
    for (size_t k = 0; k < batches.size(); ++k) {
      ASSERT_EQ(a[k].size(), b[k].size());
      ASSERT_FALSE(a[k].empty()) << batches[k].label;
      for (size_t i = 0; i < a[k].size(); ++i) {
        SCOPED_TRACE(corner + " " + batches[k].label + " point " + batches[k].points[i].id);
        ASSERT_TRUE(a[k][i].ok) << a[k][i].error;
        ASSERT_TRUE(b[k][i].ok) << b[k][i].error;
        ASSERT_FALSE(a[k][i].values.empty() && a[k][i].rows.empty());
        EXPECT_EQ(a[k][i].values, b[k][i].values);
        EXPECT_EQ(a[k][i].rows, b[k][i].rows);
      }
    }
  }
  // The section runs loaded the section files, one per corner; the whole runs none.
  int files = 0;
  for (auto& e : fs::directory_iterator(dir + "/section/models")) files += e.path().extension() == ".spice";
  EXPECT_EQ(files, 2);
  EXPECT_FALSE(fs::exists(dir + "/whole/models"));
  fs::remove_all(dir);
}
