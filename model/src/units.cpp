#include "jelvar/units.hpp"

#include "jelvar/text.hpp"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace jelvar {

namespace {

[[noreturn]] void fail(const std::string& what)
{
    throw std::runtime_error("units: " + what);
}

// Physical lines with each continuation joined onto the line it continues. As in ngspice, a
// comment or blank line between them does not end the line being continued.
std::vector<std::string> joined_lines(const std::string& text)
{
    std::vector<std::string> lines;
    std::size_t continued = std::string::npos;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        const std::size_t start = line.find_first_not_of(" \t");
        if (start != std::string::npos && line[start] == '+' && continued != std::string::npos) {
            lines[continued] += " " + line.substr(start + 1);
            continue;
        }
        if (start != std::string::npos && line[start] != '*')
            continued = lines.size();
        lines.push_back(line);
    }
    return lines;
}

// A transistor line that can be folded: N name d g s b model, then name=value parameters
// with a whole-number nfin (1 when absent)
struct Unit {
    std::vector<std::string> parts;
    std::string key;
    long nfin = 1;
    std::size_t nfin_at = 0;  // index of the nfin word, 0 when absent
};

bool read_unit(const std::string& line, Unit& unit)
{
    std::string text = line;
    const std::size_t semicolon = text.find(';');
    if (semicolon != std::string::npos)
        text.erase(semicolon);
    unit.parts = split_words(text);
    if (unit.parts.size() < 6 || std::tolower(static_cast<unsigned char>(unit.parts[0][0])) != 'n')
        return false;

    std::vector<std::string> parameters;
    for (std::size_t i = 6; i < unit.parts.size(); ++i) {
        const std::string word = lower_case(unit.parts[i]);
        const std::size_t equals = word.find('=');
        if (equals == std::string::npos || equals == 0)
            return false;
        const std::string name = word.substr(0, equals);
        if (name.rfind("delvtrand", 0) == 0)
            fail(unit.parts[0] + " carries a delvtrand, and folding it would lose the draw");
        if (name == "nfin") {
            const std::string value = word.substr(equals + 1);
            char* end = nullptr;
            unit.nfin = std::strtol(value.c_str(), &end, 10);
            if (value.empty() || *end != '\0' || unit.nfin < 1)
                return false;
            unit.nfin_at = i;
        } else {
            parameters.push_back(word);
        }
    }
    std::sort(parameters.begin(), parameters.end());
    unit.key.clear();
    for (std::size_t i = 1; i < 6; ++i)
        unit.key += lower_case(unit.parts[i]) + " ";
    for (const auto& parameter : parameters)
        unit.key += parameter + " ";
    return true;
}

std::string unit_line(const Unit& unit)
{
    std::string out;
    for (std::size_t i = 0; i < unit.parts.size(); ++i)
        if (i != unit.nfin_at || unit.nfin_at == 0)
            out += (out.empty() ? "" : " ") + unit.parts[i];
    return out + " nfin=" + std::to_string(unit.nfin);
}

}  // namespace

MergedNetlist merge_parallel_units(const std::string& text)
{
    struct Group {
        std::size_t line = 0;
        Unit unit;
        int members = 1;
    };

    MergedNetlist merged;
    std::vector<std::string> lines = joined_lines(text);
    std::vector<bool> keep(lines.size(), true);
    std::map<std::string, Group> groups;
    std::vector<std::string> order;
    bool control = false;

    const auto close_scope = [&] {
        for (const auto& key : order) {
            const Group& group = groups.at(key);
            if (group.members > 1)
                lines[group.line] = unit_line(group.unit);
        }
        groups.clear();
        order.clear();
    };

    for (std::size_t i = 0; i < lines.size(); ++i) {
        const auto parts = split_words(lines[i]);
        if (parts.empty())
            continue;
        const std::string first = lower_case(parts[0]);
        if (control) {
            control = first != ".endc";
            continue;
        }
        if (first == ".control") {
            control = true;
        } else if (first == ".subckt" || first == ".ends") {
            close_scope();
        } else {
            Unit unit;
            if (!read_unit(lines[i], unit))
                continue;
            const auto found = groups.find(unit.key);
            if (found == groups.end()) {
                groups[unit.key] = {i, unit, 1};
                order.push_back(unit.key);
                continue;
            }
            found->second.unit.nfin += unit.nfin;
            ++found->second.members;
            keep[i] = false;
            ++merged.folded;
        }
    }
    close_scope();

    std::ostringstream out;
    for (std::size_t i = 0; i < lines.size(); ++i)
        if (keep[i])
            out << lines[i] << "\n";
    merged.text = out.str();
    return merged;
}

Corner with_merged_units(const Corner& corner)
{
    const MergedNetlist merged = merge_parallel_units(read_file(corner.netlist));
    Corner out = corner;
    out.netlist = corner.dir + "/cells_merged.spice";
    write_file(out.netlist, "* " + corner.netlist + " with its parallel units folded, written by the bench\n" +
                                merged.text);
    std::cerr << "units: " << merged.folded << " parallel transistors folded into others\n";
    return out;
}

}  // namespace jelvar
