#pragma once
#include <map>
#include <string>
#include <vector>

#include "liberty/parser.hh"

namespace obtra {

enum class TimingSense { positive_unate, negative_unate, non_unate };
std::string senseName(TimingSense s);

// One combinational arc at one side-input state.
struct Arc {
  std::string related_pin, output_pin;
  std::map<std::string, bool> side;  // every other input, tied for this arc
  // Further side states that sensitise the arc with the same sense, when the shipped group names no
  // `when`: the library's default_arc_mode is worst_edges, so tables take the worst over all of them.
  std::vector<std::map<std::string, bool>> other_sides;
  std::string when;                  // Liberty condition when the shipped library states one
  std::string sdf_cond;
  std::string shipped_sense;         // timing_sense of the shipped group this arc answers ("" if none)
  TimingSense sense = TimingSense::negative_unate;  // from the function at this side state
  std::string label() const;         // "A->Y" or "A1->Y when A2&!B1"
  // The shipped timing group this arc answers: same related_pin, when and (if stated) sense.
  bool matches(const LibGroup& timing) const;
};

// Arcs of a cell: the (related_pin, when) pairs its shipped timing groups name, each resolved to a
// side-input state and a sense from the output function. Pins without a 'when' get the first
// side state (inputs in order, 0 before 1) that makes the output follow the pin with the shipped
// group's timing_sense (xor2 lists A twice, positive and negative, without a when).
// Every assignment of `pins`, in counting order with the first pin as the most significant bit.
std::vector<std::map<std::string, bool>> pinAssignments(const std::vector<std::string>& pins);
std::vector<Arc> cellArcs(const LibGroup& shipped_cell);

std::vector<std::string> inputPins(const LibGroup& cell);
std::vector<std::string> outputPins(const LibGroup& cell);

}  // namespace obtra
