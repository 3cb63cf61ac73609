#include "liberty/writer.hh"

#include <fmt/format.h>

#include <map>
#include <set>

#include "charz/internal_power.hh"
#include "kit/netlist.hh"
#include "liberty/header.hh"
#include "util/fs.hh"

namespace obtra {

namespace {

std::string q(const std::string& s) { return "\"" + s + "\""; }
std::string num(double v) { return fmt::format("{:.10f}", v); }

// Template indices as the kit writes them ("1, 2, 3"): each table carries its own.
std::string placeholders(size_t n) {
  std::string s;
  for (size_t k = 1; k <= n; ++k) s += (k > 1 ? ", " : "") + std::to_string(k);
  return q(s);
}

std::string list(const std::vector<double>& v, double unit) {
  std::string s;
  for (size_t k = 0; k < v.size(); ++k) s += (k ? ", " : "") + num(v[k] / unit);
  return q(s);
}

LibGroup tableGroup(const std::string& kind, const std::string& tmpl, const Table2D& t, double time_unit,
                    double cap_unit, double value_unit) {
  LibGroup g;
  g.type = kind;
  g.args = {q(tmpl)};
  g.complex.push_back({"index_1", {list(t.index_1, time_unit)}});
  g.complex.push_back({"index_2", {list(t.index_2, cap_unit)}});
  std::vector<std::string> rows;
  for (auto& r : t.values) rows.push_back(list(r, value_unit));
  g.complex.push_back({"values", rows});
  return g;
}

// Library-level attributes that describe the characterisation point: ours, not the shipped file's.
// Wire-load defaults are dropped with the wire_load groups: Obtra characterises cells, not wires,
// and a timed path is compared with a transistor-level run that has no wire model either.
const std::set<std::string> kOwnLibraryAttrs = {"nom_voltage", "nom_temperature", "nom_process",
                                                "default_operating_conditions", "default_wire_load",
                                                "default_wire_load_mode"};

}  // namespace

std::string writeLiberty(const LibertyInfo& info, const std::vector<CellTables>& cells) {
  const ShippedLibrary& L = *info.setup.shipped;
  const LibGroup& src = L.root();
  const Condition& c = info.setup.cond;
  const double tu = L.timeUnit(), cu = L.capUnit();
  const double leak_unit = libertyUnit(src, "leakage_power_unit", "W", L.path());  // "1nW": no default
  std::string opc = cornerName(c.corner, c.temp_c, c.vdd);

  LibGroup lib;
  lib.type = "library";
  lib.args = {q(info.library_name)};
  for (auto& [k, v] : src.simple)
    if (!kOwnLibraryAttrs.count(k)) lib.simple.emplace_back(k, v);
  lib.simple.emplace_back("default_operating_conditions", q(opc));
  lib.simple.emplace_back("nom_process", "1.0000000000");
  lib.simple.emplace_back("nom_temperature", num(c.temp_c));
  lib.simple.emplace_back("nom_voltage", num(c.vdd));
  for (auto& [k, args] : src.complex) {
    if (k == "voltage_map" && args.size() == 2) {
      double v = std::stod(args[1]);
      lib.complex.push_back({k, {args[0], num(v > 0 ? c.vdd : 0.0)}});  // supplies follow our VDD
    } else {
      lib.complex.push_back({k, args});
    }
  }
  LibGroup oc;
  oc.type = "operating_conditions";
  oc.args = {q(opc)};
  oc.simple = {{"voltage", num(c.vdd)}, {"process", "1.0000000000"}, {"temperature", num(c.temp_c)},
               {"tree_type", q("balanced_tree")}};
  lib.groups.push_back(oc);
  for (auto& g : src.groups)
    if (g.type != "cell" && g.type != "operating_conditions" && g.type != "normalized_driver_waveform" &&
        g.type != "wire_load")
      lib.groups.push_back(g);
  // Templates the shipped header lacks (the fine grid's): same variables, placeholder indices as the
  // kit writes them; each table carries its own index_1/index_2.
  std::set<std::string> have;
  for (auto& g : src.groups)
    if (g.type == "lu_table_template" && !g.args.empty()) have.insert(g.args[0]);
  for (const CellTables& ct : cells)
    for (auto& at : ct.arcs) {
      if (!have.insert(q(at.template_name)).second) continue;
      LibGroup t;
      t.type = "lu_table_template";
      t.args = {q(at.template_name)};
      t.simple = {{"variable_1", q("input_net_transition")}, {"variable_2", q("total_output_net_capacitance")}};
      t.complex = {{"index_1", {placeholders(at.cell_rise.index_1.size())}},
                   {"index_2", {placeholders(at.cell_rise.index_2.size())}}};
      lib.groups.push_back(t);
    }

  // Power templates: the header's two-variable one where its size fits, else one of ours.
  std::map<std::pair<size_t, size_t>, std::string> power_tmpl;
  for (auto& g : src.groups)
    if (g.type == "power_lut_template" && !g.args.empty() && g.complexAttr("index_2"))
      power_tmpl.try_emplace({parseNumberList(g.complexAttr("index_1")->at(0)).size(),
                              parseNumberList(g.complexAttr("index_2")->at(0)).size()},
                             unquote(g.args[0]));
  auto power_template = [&](const Table2D& t) {
    auto [it, fresh] = power_tmpl.try_emplace({t.index_1.size(), t.index_2.size()},
                                              fmt::format("power_outputs_{}_{}", t.index_1.size(), t.index_2.size()));
    if (fresh) {
      LibGroup g;
      g.type = "power_lut_template";
      g.args = {q(it->second)};
      g.simple = {{"variable_1", q("input_transition_time")}, {"variable_2", q("total_output_net_capacitance")}};
      g.complex = {{"index_1", {placeholders(t.index_1.size())}}, {"index_2", {placeholders(t.index_2.size())}}};
      lib.groups.push_back(g);
    }
    return it->second;
  };
  for (const CellTables& ct : cells)
    for (const PinPower& pp : pinPowerTables(ct)) power_template(pp.rise_power);

  for (const CellTables& ct : cells) {
    const LibGroup* sc = L.cell(ct.cell_full);
    if (!sc) throw Error("cell " + ct.cell_full + " not in " + L.path());
    LibGroup cell;
    cell.type = "cell";
    cell.args = {q(ct.liberty_name.empty() ? ct.cell_full : ct.liberty_name)};
    for (const char* a : {"area", "cell_footprint"})
      if (auto* v = sc->attr(a)) cell.simple.emplace_back(a, *v);
    if (!ct.leakage.empty()) {
      cell.simple.emplace_back("cell_leakage_power", num(ct.cell_leakage_w / leak_unit));
      for (auto& st : ct.leakage) {
        LibGroup lp;
        lp.type = "leakage_power";
        lp.simple = {{"value", num(st.power_w / leak_unit)}};
        if (!st.when.empty()) lp.simple.emplace_back("when", q(st.when));
        cell.groups.push_back(lp);
      }
    }
    for (auto* pg : sc->groupsOf("pg_pin")) cell.groups.push_back(*pg);

    // Input capacitance per pin: the median over every arc the pin drives.
    std::map<std::string, std::pair<std::vector<double>, std::vector<double>>> caps;
    for (auto& at : ct.arcs) {
      caps[at.arc.related_pin].first.push_back(at.cap_rise);
      caps[at.arc.related_pin].second.push_back(at.cap_fall);
    }
    for (auto* sp : sc->groupsOf("pin")) {
      LibGroup pin;
      pin.type = "pin";
      pin.args = sp->args;
      std::string dir = sp->attrUnquoted("direction");
      pin.simple.emplace_back("direction", q(dir));
      for (const char* a : {"related_power_pin", "related_ground_pin"})
        if (auto* v = sp->attr(a)) pin.simple.emplace_back(a, *v);
      if (dir == "input") {
        auto it = caps.find(sp->name());
        if (it == caps.end()) throw Error("no arc measured the capacitance of " + ct.cell_full + "/" + sp->name());
        auto avg = [](const std::vector<double>& v) {
          double s = 0;
          for (double x : v) s += x;
          return s / v.size();
        };
        double cr = avg(it->second.first), cf = avg(it->second.second);
        pin.simple.emplace_back("capacitance", num(0.5 * (cr + cf) / cu));
        pin.simple.emplace_back("rise_capacitance", num(cr / cu));
        pin.simple.emplace_back("fall_capacitance", num(cf / cu));
        if (auto* v = sp->attr("max_transition")) pin.simple.emplace_back("max_transition", *v);
      } else if (dir == "output") {
        if (auto* v = sp->attr("function")) pin.simple.emplace_back("function", *v);
        if (auto* v = sp->attr("max_capacitance")) pin.simple.emplace_back("max_capacitance", *v);
        for (auto& at : ct.arcs) {
          if (at.arc.output_pin != sp->name()) continue;
          LibGroup t;
          t.type = "timing";
          t.simple.emplace_back("related_pin", q(at.arc.related_pin));
          t.simple.emplace_back("timing_sense", q(senseName(at.arc.sense)));
          t.simple.emplace_back("timing_type", q("combinational"));
          if (!at.arc.when.empty()) t.simple.emplace_back("when", q(at.arc.when));
          if (!at.arc.sdf_cond.empty()) t.simple.emplace_back("sdf_cond", q(at.arc.sdf_cond));
          t.groups.push_back(tableGroup("cell_rise", at.template_name, at.cell_rise, tu, cu, tu));
          t.groups.push_back(tableGroup("rise_transition", at.template_name, at.rise_transition, tu, cu, tu));
          t.groups.push_back(tableGroup("cell_fall", at.template_name, at.cell_fall, tu, cu, tu));
          t.groups.push_back(tableGroup("fall_transition", at.template_name, at.fall_transition, tu, cu, tu));
          pin.groups.push_back(t);
        }
      }
      if (dir == "output")
        for (const PinPower& pp : pinPowerTables(ct)) {
          if (pp.output_pin != sp->name()) continue;
          std::string tmpl = power_template(pp.rise_power);
          LibGroup ip;
          ip.type = "internal_power";
          ip.simple.emplace_back("related_pin", q(pp.related_pin));
          if (!pp.when.empty()) ip.simple.emplace_back("when", q(pp.when));
          ip.groups.push_back(tableGroup("rise_power", tmpl, pp.rise_power, tu, cu, L.energyUnit()));
          ip.groups.push_back(tableGroup("fall_power", tmpl, pp.fall_power, tu, cu, L.energyUnit()));
          pin.groups.push_back(ip);
        }
      cell.groups.push_back(pin);
    }
    lib.groups.push_back(cell);
  }

  std::string head = "/* Written by Obtra from its own ngspice runs; header facts from " + L.path() + ".\n";
  head += fmt::format("   cells {} ({} netlist, {} devices), corner {}, {} C, {} V, models {}.\n", libName(info.setup.lib),
                      variantName(info.setup.variant), flavourName(info.setup.flavour), c.corner, c.temp_c, c.vdd,
                      info.setup.pdk->modelLib());
  if (info.setup.flavour != Flavour::shipped)
    head += "   DERIVED FLAVOUR: devices substituted in the kit netlists; these are not kit cells.\n";
  for (auto& n : info.notes) head += "   " + n + "\n";
  head += "*/\n";
  return head + writeGroup(lib);
}

}  // namespace obtra
