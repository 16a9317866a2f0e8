#include "jelvar/bench.hpp"

#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace jelvar {

namespace {

std::string env(const char* name)
{
    const char* value = std::getenv(name);
    if (!value || !*value)
        throw std::runtime_error(std::string("bench: ") + name + " is not set");
    return value;
}

double env_number(const char* name)
{
    const std::string text = env(name);
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error(std::string("bench: ") + name + " = '" + text + "' is not a number");
    return value;
}

std::string quote(const std::string& word)
{
    std::string out = "'";
    for (char c : word) {
        if (c == '\'')
            out += "'\\''";
        else
            out += c;
    }
    return out + "'";
}

// user and system CPU of this process (RUSAGE_SELF) or of its waited-for children
double usage_seconds(int who)
{
    rusage usage{};
    getrusage(who, &usage);
    return usage.ru_utime.tv_sec + 1e-6 * usage.ru_utime.tv_usec + usage.ru_stime.tv_sec +
           1e-6 * usage.ru_stime.tv_usec;
}

}  // namespace

Corner corner_from_env()
{
    Corner corner;
    corner.name = env("SIGNOFF_CORNER");
    corner.process = env("SIGNOFF_PROCESS");
    corner.vdd = env_number("SIGNOFF_VDD");
    corner.temp = env_number("SIGNOFF_TEMP");
    corner.rspread = env_number("SIGNOFF_RSPREAD");
    corner.cspread = env_number("SIGNOFF_CSPREAD");
    corner.wire = env_number("SIGNOFF_WIRE");
    corner.header = env("SIGNOFF_HEADER");
    corner.netlist = env("SIGNOFF_NETLIST");
    corner.dir = env("SIGNOFF_DIR");
    // benches start in the project's root; decks include from it by absolute path
    char root[4096];
    if (!getcwd(root, sizeof root))
        throw std::runtime_error("bench: cannot read the working folder");
    corner.root = root;
    // PDK_ROOT and SPICE_USERINIT_DIR only locate the kit's models and ngspice's init file
    corner.osdi = env("PDK_ROOT") + "/asap7/models/osdi/bsimcmg.osdi";
    if (!std::ifstream(corner.osdi))
        throw std::runtime_error("bench: no " + corner.osdi);
    const char* init_dir = std::getenv("SPICE_USERINIT_DIR");
    corner.osdi_load = osdi_load_line(corner.osdi, init_dir ? init_dir : "");
    return corner;
}

std::string osdi_load_line(const std::string& osdi, const std::string& init_dir)
{
    // signoff's own init file may load the models already, and a second load is wasted
    std::ifstream init(init_dir.empty() ? std::string() : init_dir + "/.spiceinit");
    std::string line;
    while (init && std::getline(init, line)) {
        std::istringstream words(line);
        std::string command, file;
        words >> command >> file;
        if (file.size() >= 2 && file.front() == '\'' && file.back() == '\'')
            file = file.substr(1, file.size() - 2);
        if (command == "osdi" && file == osdi)
            return "";
    }
    return "pre_osdi " + osdi;
}

std::string fill_template(const std::string& text, const std::map<std::string, std::string>& fields)
{
    std::string out = text;
    for (const auto& [name, value] : fields) {
        const std::string token = "@" + name + "@";
        std::size_t at = out.find(token);
        while (at != std::string::npos) {
            out.replace(at, token.size(), value);
            at = out.find(token, at + value.size());
        }
    }
    static const std::regex left("@[A-Z][A-Z0-9_]*@");
    std::smatch match;
    if (std::regex_search(out, match, left))
        throw std::runtime_error("template: field " + match.str() + " left unfilled");
    return out;
}

std::string read_file(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read " + path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_file(const std::string& path, const std::string& text)
{
    std::ofstream out(path);
    if (!(out << text))
        throw std::runtime_error("cannot write " + path);
}

std::vector<double> read_numbers(const std::string& path)
{
    std::istringstream words(read_file(path));
    std::vector<double> numbers;
    std::string word;
    while (words >> word) {
        char* end = nullptr;
        const double value = std::strtod(word.c_str(), &end);
        if (end == word.c_str() || *end != '\0' || !std::isfinite(value))
            throw std::runtime_error(path + ": '" + word + "' is not a number");
        numbers.push_back(value);
    }
    return numbers;
}

void run_ngspice(const std::string& deck, const std::string& log,
                 const std::vector<std::string>& outputs)
{
    for (const auto& output : outputs)
        std::remove(output.c_str());
    const std::string command = "ngspice -b " + quote(deck) + " > " + quote(log) + " 2>&1";
    const double cpu_before = usage_seconds(RUSAGE_CHILDREN);
    const int status = std::system(command.c_str());
    std::fprintf(stderr, "ngspice: %s %.1f s CPU\n", deck.c_str(), usage_seconds(RUSAGE_CHILDREN) - cpu_before);
    if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw std::runtime_error("ngspice failed on " + deck + "; see " + log);

    // ngspice reports most failures in its log and still exits 0
    static const std::regex fatal(
        "(^Error|^ERROR|[Ff]atal|[Tt]imestep too small|simulation\\(s\\) aborted|"
        "[Cc]an't find|unknown subckt|[Uu]nknown model|no such vector|"
        "measure .* failed)");
    std::istringstream lines(read_file(log));
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        if (std::regex_search(line, fatal))
            throw std::runtime_error("ngspice: " + log + ":" + std::to_string(number) + ": " + line);
    }
    for (const auto& output : outputs) {
        std::ifstream in(output, std::ios::ate);
        if (!in || in.tellg() <= 0)
            throw std::runtime_error("ngspice wrote no " + output + "; see " + log);
    }
}

std::string code_sources(int boost, const std::array<int, 6>& codes)
{
    if (boost < 0 || boost > 7)
        throw std::runtime_error("boost code " + std::to_string(boost) + " outside 0..7");
    std::ostringstream out;
    const auto level = [](bool high) { return high ? "{vdd}" : "0"; };
    for (int j = 0; j < 3; ++j)
        out << "vboost" << j << " boostsrc" << j << " 0 " << level((boost >> j) & 1) << "\nrboost"
            << j << " boostsrc" << j << " boost" << j << " 1k\n";
    for (int k = 0; k < 6; ++k) {
        const int code = codes[k];
        if (code < -255 || code > 255)
            throw std::runtime_error("DAC code " + std::to_string(code) + " of slicer " +
                                     std::to_string(k) + " outside -255..255");
        const int magnitude = std::abs(code);
        for (int j = 0; j < 8; ++j) {
            const std::string name = "code" + std::to_string(k) + "b" + std::to_string(j);
            out << "v" << name << " " << name << "src 0 " << level((magnitude >> j) & 1) << "\nr"
                << name << " " << name << "src " << name << " 1k\n";
        }
        const std::string sign = "code" + std::to_string(k) + "s";
        out << "v" << sign << " " << sign << "src 0 " << level(code < 0) << "\nr" << sign << " "
            << sign << "src " << sign << " 1k\n";
    }
    return out.str();
}

double cpu_seconds()
{
    return usage_seconds(RUSAGE_SELF) + usage_seconds(RUSAGE_CHILDREN);
}

std::string figure(const std::string& name, double value)
{
    if (!std::isfinite(value))
        throw std::runtime_error("figure " + name + " is not finite");
    char text[96];
    std::snprintf(text, sizeof text, "%s = %.6g", name.c_str(), value);
    return text;
}

}  // namespace jelvar

namespace jelvar {

ProbedNetlist probe_supplies(const std::string& netlist, const std::string& top)
{
    std::vector<std::string> lines;
    {
        std::istringstream in(netlist);
        for (std::string line; std::getline(in, line);)
            lines.push_back(line);
    }
    const auto lower = [](std::string text) {
        for (char& c : text)
            c = char(std::tolower(static_cast<unsigned char>(c)));
        return text;
    };
    const auto words = [](const std::string& text) {
        std::istringstream in(text);
        std::vector<std::string> out;
        for (std::string word; in >> word;)
            out.push_back(word);
        return out;
    };

    ProbedNetlist probed;
    bool inside = false, found = false;
    std::size_t ends = 0;
    for (std::size_t i = 0; i < lines.size(); ++i) {
        const auto head = words(lower(lines[i]));
        if (head.empty())
            continue;
        if (head[0] == ".subckt" && head.size() > 1 && head[1] == lower(top)) {
            inside = found = true;
            continue;
        }
        if (!inside)
            continue;
        if (head[0] == ".ends") {
            ends = i;
            break;
        }
        if (head[0][0] != 'x')
            continue;

        // the whole instance statement, continuation lines included
        std::size_t last = i;
        while (last + 1 < lines.size() && !lines[last + 1].empty() && lines[last + 1][0] == '+')
            ++last;
        std::string statement;
        for (std::size_t k = i; k <= last; ++k)
            statement += " " + (k == i ? lines[k] : lines[k].substr(1));
        const auto tokens = words(lower(statement));
        const std::string cell = tokens.back();

        // the vdd pin is a node of the statement; rename it on the line that holds it
        bool renamed = false;
        for (std::size_t k = last + 1; k-- > i && !renamed;) {
            std::string& line = lines[k];
            const std::regex pin("(\\s)vdd(\\s|$)", std::regex::icase);
            std::smatch match;
            if (std::regex_search(line, match, pin)) {
                line = match.prefix().str() + match[1].str() + "vdd_" + cell + match[2].str() +
                       match.suffix().str();
                renamed = true;
            }
        }
        if (!renamed)
            throw std::runtime_error("probe_supplies: instance '" + tokens.front() + "' has no vdd pin");
        if (std::find(probed.cells.begin(), probed.cells.end(), cell) == probed.cells.end())
            probed.cells.push_back(cell);
        i = last;
    }
    if (!found || ends == 0)
        throw std::runtime_error("probe_supplies: no subcircuit '" + top + "' with its .ends");

    std::ostringstream out;
    for (std::size_t i = 0; i < lines.size(); ++i) {
        if (i == ends)
            for (const auto& cell : probed.cells)
                out << "vm_" << cell << " vdd vdd_" << cell << " 0\n";
        out << lines[i] << "\n";
    }
    probed.text = out.str();
    return probed;
}

}  // namespace jelvar
