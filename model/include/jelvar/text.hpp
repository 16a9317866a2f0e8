// Netlist and log text
#pragma once

#include <string>
#include <vector>

namespace jelvar {

std::string lower_case(std::string text);

// whitespace-separated words of a line
std::vector<std::string> split_words(const std::string& line);

}  // namespace jelvar
