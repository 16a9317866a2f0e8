#include "jelvar/mismatch.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "jelvar/linksim.hpp"
#include "jelvar/text.hpp"

namespace jelvar {

namespace {

[[noreturn]] void fail(const std::string& what)
{
    throw std::runtime_error("mismatch: " + what);
}

std::string join(const std::vector<std::string>& parts, std::size_t from = 0)
{
    std::string out;
    for (std::size_t i = from; i < parts.size(); ++i)
        out += (i > from ? " " : "") + parts[i];
    return out;
}

// Logical lines: continuations joined, comments and blank lines dropped. A deck's first
// line is its title.
std::vector<std::string> logical_lines(const std::string& text, bool title)
{
    std::vector<std::string> lines;
    std::istringstream in(text);
    std::string line;
    bool first = true;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (first && title) {
            first = false;
            continue;
        }
        first = false;
        const std::size_t semicolon = line.find(';');
        if (semicolon != std::string::npos)
            line.erase(semicolon);
        const std::size_t start = line.find_first_not_of(" \t");
        if (start == std::string::npos || line[start] == '*')
            continue;
        line.erase(0, start);
        if (line[0] == '+') {
            if (lines.empty())
                fail("continuation line with nothing to continue: " + line);
            lines.back() += " " + line.substr(1);
        } else {
            lines.push_back(line);
        }
    }
    return lines;
}

bool is_parameter(const std::string& word)
{
    return word.find('=') != std::string::npos || lower_case(word) == "params:";
}

// index of the cell name in the words of an X line
std::size_t cell_index(const std::vector<std::string>& parts)
{
    std::size_t k = 1;
    while (k < parts.size() && !is_parameter(parts[k]))
        ++k;
    if (k < 3)
        fail("instance without nodes and cell: " + join(parts));
    return k - 1;
}

char kind(const std::string& name)
{
    return char(std::tolower(static_cast<unsigned char>(name.at(0))));
}

// what a pair's two halves must share: the model of a transistor, the cell of an instance
std::string pair_class(const std::vector<std::string>& parts)
{
    if (kind(parts[0]) == 'n' && parts.size() > 5)
        return "n " + lower_case(parts[5]);
    if (kind(parts[0]) == 'x')
        return "x " + lower_case(parts[cell_index(parts)]);
    return "";
}

// The key of one element for shared draws: a name ending in p or n whose partner is in the
// same subcircuit with the same model or cell ends in * instead.
std::string pair_key(const Subckt& subckt, const std::string& name, const std::string& cls)
{
    const std::string own = lower_case(name);
    if (cls.empty() || own.size() < 2 || (own.back() != 'p' && own.back() != 'n'))
        return own;
    const std::string partner = own.substr(0, own.size() - 1) + (own.back() == 'p' ? 'n' : 'p');
    for (const auto& line : subckt.lines) {
        const auto parts = split_words(line);
        if (lower_case(parts[0]) == partner && pair_class(parts) == cls)
            return own.substr(0, own.size() - 1) + "*";
    }
    return own;
}

std::string format_volts(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.17g", value);
    return text;
}

}  // namespace

Netlist Netlist::parse(const std::string& text, const std::string& source, bool deck)
{
    Netlist netlist;
    Subckt* open = nullptr;
    bool control = false;
    for (const auto& line : logical_lines(text, deck)) {
        const auto parts = split_words(line);
        const std::string first = lower_case(parts[0]);
        if (control) {
            control = first != ".endc";
            continue;
        }
        if (first == ".control") {
            control = true;
        } else if (first == ".subckt") {
            if (open)
                fail(source + ": .subckt " + (parts.size() > 1 ? parts[1] : "") + " inside " +
                     open->name);
            if (parts.size() < 2)
                fail(source + ": .subckt without a name");
            const std::string name = lower_case(parts[1]);
            if (netlist.subckts.count(name))
                fail(source + ": subcircuit " + name + " defined twice");
            open = &netlist.subckts[name];
            open->name = name;
            open->header.assign(parts.begin() + 2, parts.end());
        } else if (first == ".ends") {
            if (!open)
                fail(source + ": .ends outside a subcircuit");
            open = nullptr;
        } else if (first == ".include" || first == ".inc") {
            if (parts.size() != 2)
                fail(source + ": cannot read '" + line + "'");
            std::string file = parts[1];
            if (file.size() >= 2 && (file.front() == '"' || file.front() == '\'') &&
                file.back() == file.front())
                file = file.substr(1, file.size() - 2);
            netlist.includes.push_back(file);
        } else if (first[0] == '.') {
            continue;
        } else if (open) {
            open->lines.push_back(line);
        } else {
            netlist.top.push_back(line);
        }
    }
    if (open)
        fail(source + ": subcircuit " + open->name + " is not closed");
    if (control)
        fail(source + ": .control is not closed");
    return netlist;
}

void Netlist::merge(const Netlist& other, const std::string& source)
{
    for (const auto& [name, subckt] : other.subckts) {
        if (subckts.count(name))
            fail(source + ": subcircuit " + name + " defined twice");
        subckts[name] = subckt;
    }
    top.insert(top.end(), other.top.begin(), other.top.end());
}

namespace {

// Each device's draw comes from the seed and the device's own path, so a transistor added or
// taken away elsewhere leaves every other draw as it was.
double keyed_normal(std::uint64_t seed, const std::string& key)
{
    std::uint64_t hash = 1469598103934665603ull;  // FNV-1a
    for (unsigned char c : key) {
        hash ^= c;
        hash *= 1099511628211ull;
    }
    Random random(seed ^ hash);
    return random.normal();
}

// A copy's text with each transistor's draw still to fill in
struct CopyLine {
    std::string text;
    long device = -1;
};

class Copier {
public:
    Copier(const Netlist& library, MismatchMode mode, std::uint64_t seed)
        : library_(library), mode_(mode), seed_(seed)
    {
    }

    void copy(const std::string& cell, const std::string& name, const std::string& path,
              const std::string& key, int depth)
    {
        if (depth > 32)
            fail("subcircuits nest deeper than 32 levels under " + path);
        const auto found = library_.subckts.find(lower_case(cell));
        if (found == library_.subckts.end())
            fail("no subcircuit " + cell + " for " + path);
        const Subckt& subckt = found->second;
        if (library_.subckts.count(name) || !names_.insert(name).second)
            fail("copy name " + name + " is taken");

        lines_.push_back({".subckt " + name + " " + join(subckt.header), -1});
        std::vector<std::pair<std::string, std::string>> children;
        for (const auto& line : subckt.lines) {
            auto parts = split_words(line);
            const std::string element = lower_case(parts[0]);
            const std::string element_key = mode_ == MismatchMode::shared_pairs
                                                ? pair_key(subckt, parts[0], pair_class(parts))
                                                : element;
            if (kind(element) == 'n') {
                for (const auto& word : parts)
                    if (lower_case(word).rfind("delvtrand", 0) == 0)
                        fail(path + "." + element + " already has a delvtrand");
                devices_.push_back(path + "." + element);
                const std::string device_key = key + "." + element_key;
                if (!draws_.count(device_key))
                    draws_[device_key] = mode_ == MismatchMode::off ? 0.0 : keyed_normal(seed_, device_key);
                z_.push_back(draws_[device_key]);
                lines_.push_back({line, long(devices_.size() - 1)});
            } else if (kind(element) == 'x') {
                const std::size_t at = cell_index(parts);
                const std::string child = name + "_" + element;
                children.push_back({parts[at], element});
                parts[at] = child;
                lines_.push_back({join(parts), -1});
                keys_[child] = element_key;
            } else {
                lines_.push_back({line, -1});
            }
        }
        lines_.push_back({".ends " + name, -1});
        lines_.push_back({"", -1});

        for (const auto& [child_cell, element] : children)
            copy(child_cell, name + "_" + element, path + "." + element,
                 key + "." + keys_.at(name + "_" + element), depth + 1);
    }

    Mismatch finish(double sigma_v)
    {
        if (z_.empty())
            fail("no transistor to draw for");
        std::vector<double> values = z_;
        if (mode_ != MismatchMode::off) {
            // a part in 1e12 more, so that rounding never leaves the read-back sigma below sigma_v
            const double scale = sigma_v / sample_sigma(z_) * (1.0 + 1e-12);
            for (double& value : values)
                value *= scale;
        }

        Mismatch mismatch;
        std::ostringstream text;
        for (const auto& line : lines_) {
            text << line.text;
            if (line.device >= 0)
                text << " delvtrand=" << format_volts(values[std::size_t(line.device)]);
            text << "\n";
        }
        mismatch.netlist = text.str();
        for (std::size_t i = 0; i < devices_.size(); ++i)
            mismatch.draws.push_back({devices_[i], values[i]});
        return mismatch;
    }

private:
    const Netlist& library_;
    MismatchMode mode_;
    std::uint64_t seed_;
    std::set<std::string> names_;
    std::map<std::string, std::string> keys_;
    std::map<std::string, double> draws_;
    std::vector<CopyLine> lines_;
    std::vector<std::string> devices_;
    std::vector<double> z_;
};

}  // namespace

Mismatch draw_mismatch(const Netlist& library, const std::vector<InstanceCopy>& copies,
                       std::uint64_t seed, double sigma_v, MismatchMode mode)
{
    if (!(sigma_v > 0.0))
        fail("sigma must be positive");
    if (copies.empty())
        fail("no instance to copy");
    Copier copier(library, mode, seed);
    for (const auto& request : copies) {
        const std::string instance = lower_case(request.instance);
        if (instance.empty() || kind(instance) != 'x')
            fail("instance '" + request.instance + "' is not a subcircuit instance");
        copier.copy(request.cell, lower_case(request.copy), instance, instance, 0);
    }
    Mismatch mismatch = copier.finish(sigma_v);
    mismatch.netlist = "* Threshold mismatch, one delvtrand per transistor, written by the offset bench\n" +
                       mismatch.netlist;
    return mismatch;
}

namespace {

std::string read_text(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        fail("cannot read " + path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string folder_of(const std::string& path)
{
    const std::size_t slash = path.rfind('/');
    return slash == std::string::npos ? "." : path.substr(0, slash);
}

void include_all(Netlist& netlist, const std::vector<std::string>& files, const std::string& folder,
                 int depth)
{
    if (depth > 16)
        fail("includes nest deeper than 16 levels");
    for (const auto& file : files) {
        const std::string path = !file.empty() && file[0] == '/' ? file : folder + "/" + file;
        const Netlist included = Netlist::parse(read_text(path), path);
        Netlist subckts_only;
        subckts_only.subckts = included.subckts;
        netlist.merge(subckts_only, path);
        include_all(netlist, included.includes, folder_of(path), depth + 1);
    }
}

void flatten(const Netlist& netlist, const std::string& cell, const std::string& path, int depth,
             std::vector<DeviceDraw>& out)
{
    if (depth > 32)
        fail("subcircuits nest deeper than 32 levels under " + path);
    const auto found = netlist.subckts.find(lower_case(cell));
    if (found == netlist.subckts.end())
        fail("no subcircuit " + cell + " for " + path);
    for (const auto& line : found->second.lines) {
        const auto parts = split_words(line);
        const std::string element = lower_case(parts[0]);
        if (kind(element) == 'x') {
            flatten(netlist, parts[cell_index(parts)], path + "." + element, depth + 1, out);
            continue;
        }
        if (kind(element) != 'n')
            continue;
        for (const auto& word : parts) {
            const std::string low = lower_case(word);
            if (low.rfind("delvtrand", 0) != 0)
                continue;
            const std::string text = low.rfind("delvtrand=", 0) == 0 ? low.substr(10) : "";
            char* end = nullptr;
            const double value = std::strtod(text.c_str(), &end);
            if (text.empty() || *end != '\0' || !std::isfinite(value))
                fail(path + "." + element + ": cannot read '" + word + "'");
            out.push_back({path + "." + element, value});
        }
    }
}

}  // namespace

std::vector<DeviceDraw> read_delvtrand(const std::string& deck_path)
{
    const Netlist deck = Netlist::parse(read_text(deck_path), deck_path, true);
    Netlist netlist;
    netlist.subckts = deck.subckts;
    include_all(netlist, deck.includes, folder_of(deck_path), 0);

    std::vector<DeviceDraw> draws;
    for (const auto& line : deck.top) {
        const auto parts = split_words(line);
        if (kind(parts[0]) == 'x')
            flatten(netlist, parts[cell_index(parts)], lower_case(parts[0]), 0, draws);
        else if (kind(parts[0]) == 'n' && line.find("delvtrand") != std::string::npos)
            fail(deck_path + ": top-level transistor " + parts[0] + " carries a delvtrand");
    }
    return draws;
}

double sample_sigma(const std::vector<double>& values)
{
    if (values.size() < 2)
        fail("a sample sigma needs two or more values");
    double mean = 0.0;
    for (double value : values)
        mean += value;
    mean /= double(values.size());
    double sum = 0.0;
    for (double value : values)
        sum += (value - mean) * (value - mean);
    return std::sqrt(sum / double(values.size() - 1));
}

}  // namespace jelvar
