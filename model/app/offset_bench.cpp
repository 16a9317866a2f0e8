// Offset bench: slicer offsets with threshold mismatch, before and after the logic's calibration
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "jelvar/bench.hpp"
#include "jelvar/latch_sweep.hpp"
#include "jelvar/latch_table.hpp"
#include "jelvar/link.hpp"
#include "jelvar/linksim.hpp"
#include "jelvar/mismatch.hpp"
#include "jelvar/offset.hpp"
#include "jelvar/units.hpp"
#include "jelvar/wave.hpp"
#include "logic_link.hpp"

using namespace jelvar;

namespace {

constexpr double clock_period = 125e-12;
constexpr double vth_sigma = 12e-3;
constexpr std::array<std::uint64_t, 5> seeds{1, 2, 3, 4, 5};

// the boost register keeps its reset value until offset calibration is over
constexpr int boost_reset = 2;

// Decisions count from the second switch-clock edge of each bank on, and each is read 100 ps
// after its clock edge, from the slave's held output.
constexpr double ramp_start = 0.12e-9;
constexpr double hold = 100e-12;

// A slicer without noise remembers its last decision, so every ramp rises from 10 mV below
// its start and each trip point is the one after a 0.
constexpr double settle_start = 0.05e-9;
constexpr double settle_below_mv = 10.0;

// Codes of the mismatch-free run that turns offset-mirror current into trip point. Each bank
// has a slicer at code 0 for its own zero, bank A takes the negative codes and bank B the
// positive ones. The first code moves the trip point by 3.0 mV at ss_cold and 6.3 mV at
// ss_hot (code -1), several times what its current alone would, and code 0 is not the middle
// of the two sides, so each side has a curve of its own through its first code.
constexpr std::array<int, 6> nominal_codes{-40, -1, 0, 0, 1, 40};

// ramp searches of the mismatch-free run
constexpr int decisions_per_pass = 12;
constexpr int max_passes = 6;
constexpr double reach_mv = 300.0;
constexpr double final_mv = 1.2;
constexpr double min_margin_mv = 0.5;
constexpr double min_window_mv = 24.0;

// Approximations of each seed. A raw trip point beyond 160 mV, about six sigma of the raw
// spread, has only come from a slicer whose slave holds one value whatever the master decides.
constexpr int raw_tests = 8;
constexpr double raw_range_mv = 160.0;
constexpr int residual_tests = 5;
constexpr double residual_range_mv = 8.0;
constexpr double wide_range_mv = 40.0;
constexpr double hysteresis_range_mv = 10.0;

// Without mismatch the folded and the unit netlists differ only by the device model's own
// dependence on the fin count (up to 0.07 %, the reference's fifty units against one transistor).
constexpr double merged_tolerance_pct = 0.1;

const std::vector<InstanceCopy> instance_copies{
    {"xidac", "rx_idac", "rx_idac_0"},       {"xclk", "rx_clkbuf", "rx_clkbuf_0"},
    {"xsl0", "rx_slicer", "rx_slicer_0"},    {"xsl1", "rx_slicer", "rx_slicer_1"},
    {"xsl2", "rx_slicer", "rx_slicer_2"},    {"xsl3", "rx_slicer", "rx_slicer_3"},
    {"xsl4", "rx_slicer", "rx_slicer_4"},    {"xsl5", "rx_slicer", "rx_slicer_5"},
};

// With fast devices the slicers' transients need a 1 ps maximum step, as in the model bench.
std::string max_step(const Corner& corner)
{
    return corner.process == "ff" ? "1p" : "2p";
}

std::string path(const Corner& corner, const std::string& name)
{
    return corner.dir + "/" + name;
}

std::string number(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::map<std::string, std::string> common_fields(const Corner& corner)
{
    return {{"HEADER", corner.header}, {"NETLIST", corner.netlist}, {"ROOT", corner.root},
            {"OSDI", corner.osdi_load}, {"OUT", corner.dir}};
}

// One set of per-instance copies on disk
struct Draw {
    std::string name;
    std::string file;
    Mismatch mismatch;
};

Draw write_draw(const Corner& corner, const Netlist& library, const std::string& name,
                std::uint64_t seed, MismatchMode mode)
{
    Draw draw{name, path(corner, name + "_mismatch.sp"),
              draw_mismatch(library, instance_copies, seed, vth_sigma, mode)};
    write_file(draw.file, draw.mismatch.netlist);
    return draw;
}

std::map<std::string, std::string> draw_fields(const Corner& corner, const Draw& draw)
{
    auto fields = common_fields(corner);
    fields["MISMATCH"] = draw.file;
    fields["IDAC"] = "rx_idac_0";
    fields["CLKBUF"] = "rx_clkbuf_0";
    for (int k = 0; k < 6; ++k)
        fields["SLICER" + std::to_string(k)] = "rx_slicer_" + std::to_string(k);
    return fields;
}

// Model side

struct Front {
    double common_mode = 0.0;
    double noise_in = 0.0;
};

// CTLE output common mode and the input-referred noise of slicer 0 behind the CTLE at the
// boost reset code: the noise at its master's output from 10 MHz to 200 GHz over the
// master's gain at 62.5 MHz, all without mismatch
Front characterise_front(const Corner& corner)
{
    std::ostringstream analyses;
    analyses << "op\nwrdata " << path(corner, "op.txt") << " v(sinp) v(sinn)\n"
             << "noise v(xsl0.masterp,xsl0.mastern) vtx dec 10 10meg 200g\n"
             << "wrdata " << path(corner, "noise.txt") << " onoise_total\n"
             << "ac lin 4 62.5meg 250meg\nwrdata " << path(corner, "gain.txt")
             << " v(sinp)-v(sinn) v(xsl0.masterp)-v(xsl0.mastern)\n";
    auto fields = common_fields(corner);
    fields["CODES"] = code_sources(boost_reset, {});
    fields["ANALYSES"] = analyses.str();
    const std::string deck = path(corner, "front.sp");
    write_file(deck, fill_template(read_file(corner.root + "/bench/chain.sp"), fields));
    run_ngspice(deck, path(corner, "front.log"),
                {path(corner, "op.txt"), path(corner, "noise.txt"), path(corner, "gain.txt")});

    Front front;
    const auto op = read_numbers(path(corner, "op.txt"));
    if (op.size() != 4)
        throw std::runtime_error("front: op.txt holds " + std::to_string(op.size()) +
                                 " numbers, not 4");
    front.common_mode = 0.5 * (op[1] + op[3]);
    const auto total = read_numbers(path(corner, "noise.txt"));
    if (total.size() != 2 || total[0] != total[1] || !(total[1] > 0.0))
        throw std::runtime_error("front: noise.txt does not hold one positive total");
    const auto gain = read_wrdata_ac(path(corner, "gain.txt"), 2);
    const double track_gain = std::abs(gain[1].h.at(0) / gain[0].h.at(0));
    if (!(track_gain > 0.1 && track_gain < 100.0))
        throw std::runtime_error("front: master gain " + number(track_gain) + " is not plausible");
    front.noise_in = total[1] / track_gain;
    return front;
}

LatchTable characterise_latch(const Corner& corner, const Front& front)
{
    SweepPlan plan;
    plan.vcm_in = front.common_mode;
    const std::string deck = path(corner, "latch.sp");
    const std::string sweep = path(corner, "latch_sweep.txt");
    write_file(deck, "* Jelvar latch sweeps\n.control\n" + corner.osdi_load + "\n.endc\n" +
                         latch_sweep_deck(corner.header, corner.netlist, sweep, plan));
    run_ngspice(deck, path(corner, "latch.log"), {sweep});
    LatchAssumptions assumptions;
    assumptions.noise_in = front.noise_in;
    return build_latch_tables(read_sweep(sweep), assumptions);
}

// One nmos_lvt and one pmos_rvt with a delvtrand of the run's sigma beside the same devices
// without: ngspice must move both thresholds by it, towards more current.
void check_delvtrand(const Corner& corner)
{
    auto fields = common_fields(corner);
    fields["DRAW"] = number(vth_sigma);
    fields["DATA"] = path(corner, "delvtrand.txt");
    const std::string deck = path(corner, "delvtrand.sp");
    write_file(deck, fill_template(read_file(corner.root + "/bench/offset_delvtrand.sp"), fields));
    run_ngspice(deck, path(corner, "delvtrand.log"), {path(corner, "delvtrand.txt")});

    static const std::regex printed("^@(\\w+)\\[vth\\] = (\\S+)$");
    std::map<std::string, double> vth;
    std::istringstream lines(read_file(path(corner, "delvtrand.txt")));
    std::string line;
    std::smatch match;
    while (std::getline(lines, line))
        if (std::regex_match(line, match, printed))
            vth[match[1]] = std::strtod(match[2].str().c_str(), nullptr);
    for (const auto& [plain, drawn] : {std::pair{"nplain", "ndrawn"}, std::pair{"npplain", "npdrawn"}}) {
        if (!vth.count(plain) || !vth.count(drawn))
            throw std::runtime_error("delvtrand: ngspice printed no threshold for " + std::string(plain));
        const double moved = std::abs(vth[plain]) - std::abs(vth[drawn]);
        if (std::abs(moved - vth_sigma) > 0.05 * vth_sigma)
            throw std::runtime_error("delvtrand: " + number(1e3 * vth_sigma) + " mV moved the threshold of " +
                                     plain + " by " + number(1e3 * moved) + " mV");
        std::cerr << "delvtrand: " << 1e3 * vth_sigma << " mV moves " << plain << " by " << 1e3 * moved << " mV\n";
    }
}

// Operating points

using Point = std::array<SlicerPoint, 6>;

struct Setting {
    std::array<int, 6> codes{};
    double input_mv = 0.0;  // differential, the same at every slicer
};

std::string setting_alters(const Setting& setting, double vdd, double common_mode)
{
    std::ostringstream out;
    for (int k = 0; k < 6; ++k) {
        const int magnitude = std::abs(setting.codes[k]);
        for (int j = 0; j < 8; ++j)
            out << "alter vcode" << k << "b" << j << " dc=" << ((magnitude >> j) & 1 ? number(vdd) : "0")
                << "\n";
        out << "alter vcode" << k << "s dc=" << (setting.codes[k] < 0 ? number(vdd) : "0") << "\n";
    }
    out << "alter vinp dc=" << number(common_mode + 0.5e-3 * setting.input_mv) << "\n"
        << "alter vinn dc=" << number(common_mode - 0.5e-3 * setting.input_mv) << "\n";
    return out.str();
}

// The source units of every DAC bit in the draw's netlist, e.g. xidac.xdac0.nsource6u3
std::vector<std::string> bit_sources(const Draw& draw)
{
    static const std::regex unit("^xidac\\.xdac[0-5]\\.nsource[0-7](u[0-9]+)?$");
    std::vector<std::string> out;
    for (const auto& device : draw.mismatch.draws)
        if (std::regex_match(device.device, unit))
            out.push_back(device.device);
    if (out.size() < 48)
        throw std::runtime_error(draw.name + ": only " + std::to_string(out.size()) +
                                 " DAC bit sources in the netlist");
    return out;
}

// A seed deck written from the folded netlist would give each bit one draw, not one a unit.
void require_units(const Draw& draw)
{
    std::map<std::string, int> units;
    for (const auto& source : bit_sources(draw))
        ++units[source.substr(0, source.find(".nsource"))];
    for (const auto& [dac, count] : units)
        if (count <= 8)
            throw std::runtime_error(draw.name + ": " + dac + " has " + std::to_string(count) +
                                     " bit sources, so its units were folded before the draw");
}

// xidac.xdac0.nsource6 of xidac.xdac0.nsource6u3
std::string bit_of(const std::string& source)
{
    static const std::regex unit("^(.*\\.nsource[0-7])(u[0-9]+)?$");
    std::smatch match;
    if (!std::regex_match(source, match, unit))
        throw std::runtime_error(source + " is no DAC bit source");
    return match[1];
}

// One operating point for each setting, every slicer tracking. A bit's current is the sum of
// its source units.
std::vector<Point> operating_points(const Corner& corner, const Draw& draw, double common_mode,
                                    const std::vector<Setting>& settings, const std::string& name,
                                    const std::string& options = "")
{
    static const std::array<const char*, 4> devices{"ndiodep", "ndioden", "noffsetp", "noffsetn"};
    const auto sources = bit_sources(draw);
    // the values go to a file of their own, because ngspice's notes interleave with them in the log
    const std::string values = path(corner, name + ".txt");
    std::ostringstream analyses;
    analyses << "echo \"operating points\" > " << values << "\n";
    for (std::size_t i = 0; i < settings.size(); ++i) {
        analyses << setting_alters(settings[i], corner.vdd, common_mode) << "op\necho \"operating point "
                 << i << "\" >> " << values << "\n";
        for (int k = 0; k < 6; ++k) {
            analyses << "print";
            for (const char* device : devices)
                analyses << " @n.xsl" << k << "." << device << "[ids]";
            analyses << " v(xsl" << k << ".masterp)-v(xsl" << k << ".mastern) >> " << values << "\n";
        }
        // one print a DAC bit, which ngspice writes one value a line
        for (std::size_t first = 0; first < sources.size();) {
            const std::string bit = bit_of(sources[first]);
            analyses << "print";
            for (; first < sources.size() && bit_of(sources[first]) == bit; ++first)
                analyses << " @n." << sources[first] << "[ids]";
            analyses << " >> " << values << "\n";
        }
    }
    auto fields = draw_fields(corner, draw);
    fields["CODES"] = code_sources(0, {});
    fields["VCM"] = number(common_mode);
    fields["ANALYSES"] = analyses.str();
    fields["OPTIONS"] = options;
    const std::string deck = path(corner, name + ".sp");
    const std::string log = path(corner, name + ".log");
    write_file(deck, fill_template(read_file(corner.root + "/bench/offset_dc.sp"), fields));
    run_ngspice(deck, log, {values});

    // "operating point i", then "@n.xslK.DEVICE[ids] = value" and "v(xslK.masterp)-... = value"
    static const std::regex marker("^operating point ([0-9]+)$");
    static const std::regex current("^@n\\.xsl([0-5])\\.(ndiodep|ndioden|noffsetp|noffsetn)\\[ids\\] = (\\S+)$");
    static const std::regex master("^v\\(xsl([0-5])\\.masterp\\)-v\\(xsl[0-5]\\.mastern\\) = (\\S+)$");
    static const std::regex source("^@n\\.xidac\\.xdac([0-5])\\.nsource([0-7])(u[0-9]+)?\\[ids\\] = (\\S+)$");
    std::vector<Point> out(settings.size());
    std::vector<int> seen(settings.size(), 0);
    long at = -1;
    std::istringstream lines(read_file(values));
    std::string line;
    std::smatch match;
    const auto read = [&](const std::string& text) {
        char* end = nullptr;
        const double value = std::strtod(text.c_str(), &end);
        if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
            throw std::runtime_error(name + ": cannot read '" + line + "'");
        if (at < 0)
            throw std::runtime_error(name + ": a value before the first operating point");
        ++seen[std::size_t(at)];
        return value;
    };
    while (std::getline(lines, line)) {
        if (std::regex_match(line, match, marker)) {
            at = std::stol(match[1]);
            if (std::size_t(at) >= settings.size())
                throw std::runtime_error(name + ": operating point " + match[1].str() + " was not asked for");
        } else if (std::regex_match(line, match, current)) {
            const double amps = read(match[3]);
            SlicerPoint& slicer = out[std::size_t(at)][std::stoi(match[1])];
            const std::string device = match[2];
            (device == "ndiodep"    ? slicer.dac_p
             : device == "ndioden"  ? slicer.dac_n
             : device == "noffsetp" ? slicer.offset_p
                                    : slicer.offset_n) = amps;
        } else if (std::regex_match(line, match, master)) {
            const double volts = read(match[2]);
            out[std::size_t(at)][std::stoi(match[1])].master_v = volts;
        } else if (std::regex_match(line, match, source)) {
            // PMOS, so the drain current comes out negative
            const double amps = -read(match[4]);
            out[std::size_t(at)][std::stoi(match[1])].bit_a[std::stoi(match[2])] += amps;
        }
    }
    const int expected = int(6 * 5 + sources.size());
    for (std::size_t i = 0; i < settings.size(); ++i)
        if (seen[i] != expected)
            throw std::runtime_error(name + ": operating point " + std::to_string(i) + " gave " +
                                     std::to_string(seen[i]) + " of " + std::to_string(expected) +
                                     " values; see " + values);
    return out;
}

// Decision runs

struct Ramp {
    double low_mv = 0.0;
    double high_mv = 0.0;
};

struct DecisionRun {
    std::array<std::vector<TripDecision>, 6> decisions;
    std::array<std::vector<double>, 2> edges;  // switch-clock edges of each bank
    double slew_s = 0.0;  // cka 10-90 %
};

// the switch clock's last full rising edge, 10 to 90 %
double rise_time(const Wave& clock, double vdd)
{
    const auto middle = crossings(clock, 0.5 * vdd, Edge::rising);
    const auto low = crossings(clock, 0.1 * vdd, Edge::rising);
    const auto high = crossings(clock, 0.9 * vdd, Edge::rising);
    for (auto edge = middle.rbegin(); edge != middle.rend(); ++edge) {
        const auto before = std::upper_bound(low.begin(), low.end(), *edge);
        const auto after = std::upper_bound(high.begin(), high.end(), *edge);
        if (before != low.begin() && after != high.end())
            return *after - *(before - 1);
    }
    throw std::runtime_error("cka has no full rising edge");
}

// ngspice prints the delvtrand of every drawn transistor as it simulates it
std::string delvtrand_prints(const Draw& draw, const std::string& file)
{
    std::ostringstream out;
    out << "echo \"delvtrand\" > " << file << "\n";
    for (const auto& device : draw.mismatch.draws)
        out << "print @n." << device.device << "[delvtrand] >> " << file << "\n";
    return out.str();
}

// Every drawn delvtrand as ngspice printed it from the simulated circuit, against the draw
void check_draws(const std::string& file, const Draw& draw)
{
    static const std::regex printed("^@n\\.(\\S+)\\[delvtrand\\] = (\\S+)$");
    std::map<std::string, double> simulated;
    std::istringstream lines(read_file(file));
    std::string line;
    std::smatch match;
    while (std::getline(lines, line))
        if (std::regex_match(line, match, printed))
            simulated[match[1]] = std::strtod(match[2].str().c_str(), nullptr);
    for (const auto& device : draw.mismatch.draws) {
        const auto found = simulated.find(device.device);
        if (found == simulated.end())
            throw std::runtime_error(file + ": ngspice printed no delvtrand for " + device.device);
        if (std::abs(found->second - device.delvtrand) > 1e-6 * std::abs(device.delvtrand) + 1e-9)
            throw std::runtime_error(file + ": " + device.device + " simulated with delvtrand " +
                                     number(found->second) + ", drawn " + number(device.delvtrand));
    }
}

// The six slicers with codes[k] decide on the inputs that the given sources drive at
// ins{p,n}{k}, once a clock period from ramp_start to stop.
DecisionRun run_decisions(const Corner& corner, const Draw& draw, const std::array<int, 6>& codes,
                          const std::string& inputs, double stop, const std::string& name,
                          bool print_draws)
{
    std::ostringstream sources, outputs;
    sources << inputs;
    for (std::size_t k = 0; k < 6; ++k) {
        const std::string id = std::to_string(k);
        for (const char* pin : {"p", "n"})
            sources << "rin" << pin << id << " ins" << pin << id << " in" << pin << id
                    << " 250\ncwin" << pin << id << " in" << pin << id << " 0 {1f*wire*cspread}\n";
        outputs << " v(inp" << id << ")-v(inn" << id << ") v(so" << id << "p)-v(so" << id << "n)";
    }

    // The demultiplexers would cost about half as much CPU again here, so each phase output
    // carries its flop clocks as 0.6 fF each and the wire: ph0 clocks the capture flop and
    // the four retiming flops of three demultiplexers, the other phases one flop of each.
    std::ostringstream loads;
    for (const char bank : {'a', 'b'})
        for (int j = 0; j < 4; ++j)
            loads << "cph" << bank << j << " ph" << bank << j << " 0 {1f*wire*cspread+"
                  << (j == 0 ? 15 : 3) * 0.6 << "f}\n";
    loads << "cclk2g clk2g 0 {1f*wire*cspread+0.6f}\n";

    auto fields = draw_fields(corner, draw);
    fields["CODES"] = code_sources(0, codes);
    fields["RAMPS"] = sources.str();
    fields["PHASELOADS"] = loads.str();
    fields["TSTOP"] = number(stop + hold + 5e-12);
    fields["TMAX"] = max_step(corner);
    fields["OUTPUTS"] = outputs.str();
    fields["DATA"] = path(corner, name + ".txt");
    const std::string printed = path(corner, name + "_delvtrand.txt");
    fields["CHECKS"] = print_draws ? delvtrand_prints(draw, printed) : "";
    std::vector<std::string> outputs_expected{path(corner, name + ".txt")};
    if (print_draws)
        outputs_expected.push_back(printed);

    // Source stepping under KLU finds the operating point in about a third of the time that
    // gmin stepping takes, but on some seeds' mismatched dividers it fails. One seed at ss_cold
    // failed under both KLU and gmin stepping and converged by source stepping with the sparse
    // solver, so the three are tried in turn.
    const std::string deck = path(corner, name + ".sp");
    const std::string text = read_file(corner.root + "/bench/offset_tran.sp");
    const std::array<const char*, 3> attempts{"gminsteps=0 noopiter klu", "gminsteps=0 noopiter", ""};
    for (std::size_t attempt = 0;; ++attempt) {
        fields["OPTIONS"] = attempts[attempt];
        write_file(deck, fill_template(text, fields));
        try {
            run_ngspice(deck, path(corner, name + ".log"), outputs_expected);
            break;
        } catch (const std::exception& error) {
            if (attempt + 1 == attempts.size())
                throw;
            std::cerr << name << ": " << error.what() << "; run again with options \""
                      << attempts[attempt + 1] << "\"\n";
        }
    }
    if (print_draws)
        check_draws(printed, draw);

    const auto waves = read_wrdata(path(corner, name + ".txt"), 14);
    if (waves[0].t.empty() || waves[0].t.back() < stop + hold)
        throw std::runtime_error(name + ": the transient stopped early");
    DecisionRun run;
    run.slew_s = rise_time(waves[0], corner.vdd);
    for (std::size_t k = 0; k < 6; ++k) {
        const Wave& clock = waves[k < 3 ? 0 : 1];
        for (double edge : crossings(clock, 0.5 * corner.vdd, Edge::rising)) {
            if (edge < ramp_start || edge > stop)
                continue;
            if (k % 3 == 0)
                run.edges[k / 3].push_back(edge);
            run.decisions[k].push_back(
                {1e3 * value_at(waves[2 + 2 * k], edge), value_at(waves[3 + 2 * k], edge + hold) > 0.0});
        }
    }
    return run;
}

// Slicer k decides on its own ramp, one decision per clock period.
DecisionRun decision_run(const Corner& corner, const Draw& draw, double common_mode,
                         const std::array<int, 6>& codes, const std::array<Ramp, 6>& ramps,
                         int decisions, const std::string& name, bool print_draws)
{
    const double stop = ramp_start + decisions * clock_period;
    std::ostringstream sources;
    for (std::size_t k = 0; k < 6; ++k)
        for (const bool positive : {true, false}) {
            const double sign = positive ? 0.5e-3 : -0.5e-3;
            const auto level = [&](double mv) { return number(common_mode + sign * mv); };
            sources << "vin" << (positive ? "p" : "n") << k << " ins" << (positive ? "p" : "n") << k
                    << " 0 pwl(0 " << level(ramps[k].low_mv - settle_below_mv) << " "
                    << number(settle_start) << " " << level(ramps[k].low_mv - settle_below_mv) << " "
                    << number(ramp_start) << " " << level(ramps[k].low_mv) << " " << number(stop) << " "
                    << level(ramps[k].high_mv) << ")\n";
        }
    const DecisionRun run = run_decisions(corner, draw, codes, sources.str(), stop, name, print_draws);
    for (std::size_t k = 0; k < 6; ++k)
        if (run.decisions[k].size() + 1 < std::size_t(decisions))
            throw std::runtime_error(name + ": slicer " + std::to_string(k) + " made " +
                                     std::to_string(run.decisions[k].size()) + " decisions, not " +
                                     std::to_string(decisions));
    return run;
}

// Successive approximation in the testbench. A noiseless slicer remembers its last decision,
// by several mV in some mismatched slicers, so every test decision follows a preset decision
// far to one side: a low preset gives the trip point after a 0, a high one the trip point
// after a 1. After each test decision the input of slicer k steps by half of the step before,
// down after a 1 and up after a 0, starting from the centre by range / 2. The step is charge
// from a behavioural source into a 1 pF integrator, gated 35 ps to 55 ps after the slicer's
// clock edge, when the slave holds the decision and the master has not started to track; the
// presets switch in the same windows. Each bank's edges come from the mismatch-free run.
// A second block goes on from where the first ended.
struct Block {
    int preset = -1;                   // -1 low, +1 high
    std::array<double, 6> range_mv{};
    int tests = 0;
};

struct Approximation {
    std::array<double, 6> centre_mv{};
    std::vector<Block> blocks;

    int decisions() const
    {
        int total = 0;
        for (const auto& block : blocks)
            total += 2 * block.tests;
        return total;
    }
};

// presets sit this far beyond the block's range
constexpr double preset_margin_mv = 20.0;

DecisionRun sar_run(const Corner& corner, const Draw& draw, double common_mode,
                    const std::array<int, 6>& codes, const Approximation& plan,
                    const std::array<double, 2>& first_edge, const std::string& name, bool print_draws)
{
    const int decisions = plan.decisions();
    const double stop = ramp_start + (decisions + 0.5) * clock_period;
    const double window_start = 35e-12, window_rise = 2e-12, window_flat = 16e-12;
    std::ostringstream sources;
    const auto pulse = [&](std::ostringstream& out, double t, double from, double to, bool back) {
        out << " " << number(t) << " " << number(from) << " " << number(t + window_rise) << " " << number(to);
        if (back)
            out << " " << number(t + window_rise + window_flat) << " " << number(to) << " "
                << number(t + 2 * window_rise + window_flat) << " " << number(from);
    };
    for (int bank = 0; bank < 2; ++bank) {
        int decision = 0;
        for (std::size_t b = 0; b < plan.blocks.size(); ++b) {
            const Block& block = plan.blocks[b];
            // gate n carries 2^-(n+1) of the range over its area, in units of 1e-10 s
            std::ostringstream gate, preset;
            gate << "vgate" << bank << "_" << b << " gate" << bank << "_" << b << " 0 pwl(0 0";
            preset << "vpreset" << bank << "_" << b << " preset" << bank << "_" << b << " 0 pwl(0 "
                   << (b == 0 ? block.preset : 0);
            if (b > 0)
                pulse(preset, first_edge[bank] + (decision - 1) * clock_period + window_start, 0.0,
                      block.preset, false);
            for (int n = 0; n < block.tests; ++n, decision += 2) {
                const double after_preset = first_edge[bank] + decision * clock_period + window_start;
                const double after_test = after_preset + clock_period;
                const double height = std::ldexp(1.0, -(n + 1)) * 1e-10 / (window_flat + window_rise);
                pulse(preset, after_preset, block.preset, 0.0, false);
                pulse(gate, after_test, 0.0, height, true);
                if (n + 1 < block.tests)
                    pulse(preset, after_test, 0.0, block.preset, false);
            }
            sources << gate.str() << ")\n" << preset.str() << ")\n";
        }
    }
    for (std::size_t k = 0; k < 6; ++k) {
        const std::string id = std::to_string(k), bank = k < 3 ? "0" : "1";
        std::ostringstream steps, presets;
        for (std::size_t b = 0; b < plan.blocks.size(); ++b) {
            const double range = 1e-3 * plan.blocks[b].range_mv[k];
            steps << (b ? "+" : "") << number(range * 1e-2) << "*v(gate" << bank << "_" << b << ")";
            presets << "+" << number(range + 1e-3 * preset_margin_mv) << "*v(preset" << bank << "_" << b << ")";
        }
        const std::string input = number(1e-3 * plan.centre_mv[k]) + "+v(x" + id + ")" + presets.str();
        sources << "cx" << id << " x" << id << " 0 1p\n"
                << "bx" << id << " 0 x" << id << " i=(" << steps.str() << ")*(-tanh((v(so" << id << "p)-v(so"
                << id << "n))/0.02))\n"
                << "binp" << id << " insp" << id << " 0 v=" << number(common_mode) << "+0.5*(" << input << ")\n"
                << "binn" << id << " insn" << id << " 0 v=" << number(common_mode) << "-0.5*(" << input << ")\n";
    }
    const DecisionRun run = run_decisions(corner, draw, codes, sources.str(), stop, name, print_draws);
    for (int bank = 0; bank < 2; ++bank) {
        const auto& edges = run.edges[std::size_t(bank)];
        if (int(edges.size()) < decisions)
            throw std::runtime_error(name + ": bank " + std::to_string(bank) + " made " +
                                     std::to_string(edges.size()) + " decisions, not " +
                                     std::to_string(decisions));
    }
    return run;
}

// Each bank's switch-clock edges against the gates: the mean shift and the largest deviation
struct EdgeShift {
    std::array<double, 2> mean{};
    double worst = 0.0;
};

EdgeShift edge_shift(const DecisionRun& run, const std::array<double, 2>& first_edge, int decisions)
{
    EdgeShift shift;
    for (std::size_t bank = 0; bank < 2; ++bank) {
        for (int n = 0; n < decisions; ++n) {
            const double off = run.edges[bank][std::size_t(n)] - (first_edge[bank] + n * clock_period);
            shift.mean[bank] += off / decisions;
            shift.worst = std::max(shift.worst, std::abs(off));
        }
    }
    return shift;
}

// Each block's trip point of every slicer, NaN where a preset failed or every test decision
// went one way
struct Approximated {
    std::vector<std::array<double, 6>> trip_mv;
    std::vector<std::array<bool, 6>> found;
};

Approximated read_blocks(const DecisionRun& run, const Approximation& plan)
{
    Approximated out;
    for (std::size_t k = 0; k < 6; ++k) {
        std::size_t decision = 0;
        for (std::size_t b = 0; b < plan.blocks.size(); ++b) {
            if (k == 0) {
                out.trip_mv.emplace_back();
                out.found.emplace_back();
            }
            const Block& block = plan.blocks[b];
            bool presets_held = true;
            std::vector<TripDecision> tests;
            for (int n = 0; n < block.tests; ++n, decision += 2) {
                presets_held = presets_held && run.decisions[k][decision].high == (block.preset > 0);
                tests.push_back(run.decisions[k][decision + 1]);
            }
            const Bracket bracket = approximation_bracket(tests);
            out.found[b][k] = presets_held && bracket.beyond == 0;
            out.trip_mv[b][k] = out.found[b][k] ? bracket.trip_mv : NAN;
        }
    }
    return out;
}

// Trip point of every slicer, or none within +-reach_mv. Each pass ramps every slicer over its
// window. A slicer that trips beyond its window gets the rest of the range on that side next,
// and one that trips within it gets a window about the bracket, about ten times finer, until
// the bracket is at most final_mv wide.
struct Search {
    std::array<double, 6> trip_mv{};
    std::array<bool, 6> found{};
    double slew_s = 0.0;
    std::array<double, 2> first_edge{};  // each bank's first decision
};

Search search_trips(const Corner& corner, const Draw& draw, double common_mode,
                    const std::array<int, 6>& codes, std::array<Ramp, 6> windows, double final_mv,
                    const std::string& name, bool print_draws)
{
    enum class State { searching, done, none };
    std::array<State, 6> state;
    state.fill(State::searching);
    Search search;
    const auto searching = [&] {
        return std::any_of(state.begin(), state.end(), [](State s) { return s == State::searching; });
    };
    for (int pass = 0; searching(); ++pass) {
        if (pass == max_passes)
            throw std::runtime_error(name + ": the search did not close in " + std::to_string(max_passes) +
                                     " passes");
        const auto run = decision_run(corner, draw, common_mode, codes, windows, decisions_per_pass,
                                      name + "_pass" + std::to_string(pass), print_draws && pass == 0);
        if (pass == 0) {
            search.slew_s = run.slew_s;
            for (std::size_t bank = 0; bank < 2; ++bank) {
                if (run.edges[bank].empty())
                    throw std::runtime_error(name + ": bank " + std::to_string(bank) + " made no decision");
                search.first_edge[bank] = run.edges[bank].front();
            }
        }
        for (std::size_t k = 0; k < 6; ++k) {
            if (state[k] != State::searching)
                continue;
            const Bracket b = ramp_bracket(run.decisions[k]);
            if (b.beyond != 0) {
                const double edge = b.beyond > 0 ? windows[k].high_mv : windows[k].low_mv;
                if (std::abs(edge) >= reach_mv - 1e-9) {
                    state[k] = State::none;
                    continue;
                }
                windows[k] = b.beyond > 0 ? Ramp{edge - min_margin_mv, reach_mv}
                                          : Ramp{-reach_mv, edge + min_margin_mv};
            } else if (b.step_mv <= final_mv) {
                search.trip_mv[k] = b.trip_mv;
                search.found[k] = true;
                state[k] = State::done;
            } else {
                const double margin = std::max(0.1 * b.step_mv, min_margin_mv);
                windows[k] = {b.trip_mv - 0.5 * b.step_mv - margin, b.trip_mv + 0.5 * b.step_mv + margin};
            }
        }
    }
    return search;
}

// Operating points of each seed. At codes 127 and 128 every bit source carries its current
// into the DAC, so four points give the eight bit currents of both sides. The codes between
// give the offset mirror of each side where calibration puts most codes.
const std::vector<int> mirror_codes{6, 20, 60, 127, 128};

std::vector<Setting> dac_settings()
{
    std::vector<Setting> settings{{}};
    for (const int sign : {1, -1})
        for (const int code : mirror_codes) {
            Setting setting;
            setting.codes.fill(sign * code);
            settings.push_back(setting);
        }
    return settings;
}

// Mismatch-free trip points at the nominal codes and the offset currents behind them, and the
// track gain that turns a master's DC imbalance into a first guess at its trip point
struct Nominal {
    TripCurve mapping;
    std::array<double, 2> offset_mv{};  // code 0 of each bank
    double slew_s = 0.0;
    std::array<double, 2> first_edge{};
    std::array<double, 6> track_gain{};  // master volts per input volt
};

// a master's DC imbalance referred to the input, the trip point of a slicer that decided in
// track alone
std::array<double, 6> dc_trips_mv(const Point& point, const Nominal& nominal)
{
    std::array<double, 6> trips{};
    for (std::size_t k = 0; k < 6; ++k)
        trips[k] = -1e3 * point[k].master_v / nominal.track_gain[k];
    return trips;
}

Nominal run_nominal(const Corner& corner, const Netlist& library, double common_mode)
{
    const Draw draw = write_draw(corner, library, "nominal", 0, MismatchMode::off);
    Setting at_codes;
    at_codes.codes = nominal_codes;
    const double probe_mv = 10.0;
    const auto points = operating_points(corner, draw, common_mode,
                                         {at_codes, {{}, probe_mv}, {{}, -probe_mv}}, "nominal_dc");
    Nominal nominal;
    for (std::size_t k = 0; k < 6; ++k) {
        nominal.track_gain[k] = (points[1][k].master_v - points[2][k].master_v) / (2e-3 * probe_mv);
        if (!(nominal.track_gain[k] > 0.1))
            throw std::runtime_error("nominal: master track gain " + number(nominal.track_gain[k]) +
                                     " is not plausible");
    }

    // The offset current fades at the clock edge before the track pair does, so the trip
    // point lies inside the DC one, at 0.3 to 1.1 of it.
    const auto dc = dc_trips_mv(points[0], nominal);
    std::array<Ramp, 6> windows;
    for (std::size_t k = 0; k < 6; ++k) {
        const double low = std::min(0.3 * dc[k], 1.1 * dc[k]), high = std::max(0.3 * dc[k], 1.1 * dc[k]);
        const double middle = 0.5 * (low + high), half = 0.5 * std::max(high - low, min_window_mv);
        windows[k] = {middle - half, middle + half};
    }
    const Search search =
        search_trips(corner, draw, common_mode, nominal_codes, windows, final_mv, "nominal", false);
    for (std::size_t k = 0; k < 6; ++k)
        if (!search.found[k])
            throw std::runtime_error("nominal: slicer " + std::to_string(k) + " trips nowhere");

    nominal.slew_s = search.slew_s;
    nominal.first_edge = search.first_edge;
    std::array<std::vector<std::pair<double, double>>, 2> sides{{{{0.0, 0.0}}, {{0.0, 0.0}}}};
    for (std::size_t bank = 0; bank < 2; ++bank) {
        std::size_t zero = 3 * bank;
        while (nominal_codes[zero] != 0)
            ++zero;
        nominal.offset_mv[bank] = search.trip_mv[zero];
        for (std::size_t k = 3 * bank; k < 3 * bank + 3; ++k) {
            if (k == zero)
                continue;
            const double difference = points[0][k].offset_difference();
            const double trip = search.trip_mv[k] - nominal.offset_mv[bank];
            if (!(difference * nominal_codes[k] > 0.0 && trip * nominal_codes[k] > 0.0))
                throw std::runtime_error("nominal: code " + std::to_string(nominal_codes[k]) +
                                         " moves the current or the trip point the wrong way");
            sides[nominal_codes[k] < 0].push_back({std::abs(difference), std::abs(trip)});
            std::cerr << "nominal: code " << nominal_codes[k] << " trips at " << search.trip_mv[k]
                      << " mV (DC " << dc[k] << " mV) with " << 1e6 * difference
                      << " uA of offset difference\n";
        }
    }
    nominal.mapping.positive = Polyline::through(sides[0]);
    nominal.mapping.negative = Polyline::through(sides[1]);
    return nominal;
}

// Without mismatch the folded netlist of the mismatch-free runs must give every bit the current
// of its separate units. Codes 127 and -128 turn every bit on once.
double check_merged_units(const Corner& corner, const Netlist& library, const Corner& merged_corner,
                          const Netlist& merged_library, double common_mode)
{
    std::vector<Setting> settings(2);
    settings[0].codes.fill(127);
    settings[1].codes.fill(-128);
    // The solver's default tolerance lets two equal currents differ by up to 0.1 %.
    const std::string tight = "reltol=1e-6";
    const auto units = operating_points(corner, write_draw(corner, library, "units", 0, MismatchMode::off),
                                        common_mode, settings, "units_dc", tight);
    const auto merged =
        operating_points(merged_corner, write_draw(merged_corner, merged_library, "merged", 0, MismatchMode::off),
                         common_mode, settings, "merged_dc", tight);
    double worst = 0.0;
    for (std::size_t i = 0; i < settings.size(); ++i)
        for (std::size_t k = 0; k < 6; ++k)
            for (std::size_t j = i ? 7 : 0; j < (i ? 8 : 7); ++j) {
                const double a = units[i][k].bit_a[j], b = merged[i][k].bit_a[j];
                if (!(a > 0.0 && b > 0.0))
                    throw std::runtime_error("units: bit " + std::to_string(j) + " of DAC " + std::to_string(k) +
                                             " carries no current");
                worst = std::max(worst, 100.0 * std::abs(b / a - 1.0));
            }
    std::cerr << "units: the folded bits' currents differ from their units' by at most " << worst << " %\n";
    if (worst > merged_tolerance_pct)
        throw std::runtime_error("units: the folded netlist moves a bit's current by " + number(worst) + " %");
    return worst;
}

// One seed

struct SeedResult {
    std::array<bool, 6> measured{};
    double vth_sigma_mv = 0.0;
    double dac_inl_lsb = 0.0;
    double superposition_pct = 0.0;
    OffsetCalibration calibration;
    std::array<double, 6> raw_mv{};
    std::array<double, 6> model_residual_mv{};
    std::array<double, 6> residual_low_mv{};   // after a 0
    std::array<double, 6> residual_high_mv{};  // after a 1
};

// The gates open 35 ps after each bank's clock edge, and a seed's clock buffer can run a few ps
// off the nominal one. When its edges are more than 5 ps off, the run is made again once with
// the gates moved by each bank's mean shift, which the seed's later runs keep.
Approximated approximate(const Corner& corner, const Draw& draw, double common_mode,
                         const std::array<int, 6>& codes, const Approximation& plan,
                         std::array<double, 2>& first_edge, const std::string& name, bool print_draws)
{
    const int decisions = plan.decisions();
    DecisionRun run = sar_run(corner, draw, common_mode, codes, plan, first_edge, name, print_draws);
    EdgeShift shift = edge_shift(run, first_edge, decisions);
    if (shift.worst > 5e-12) {
        std::cerr << name << ": clock edges up to " << shift.worst * 1e12 << " ps off the gates, run again with bank 0 "
                  << shift.mean[0] * 1e12 << " ps and bank 1 " << shift.mean[1] * 1e12 << " ps later\n";
        for (std::size_t bank = 0; bank < 2; ++bank)
            first_edge[bank] += shift.mean[bank];
        run = sar_run(corner, draw, common_mode, codes, plan, first_edge, name + "_moved", false);
        shift = edge_shift(run, first_edge, decisions);
        if (shift.worst > 5e-12)
            throw std::runtime_error(name + ": clock edges " + number(shift.worst * 1e12) +
                                     " ps off the gates after moving them");
    }
    return read_blocks(run, plan);
}

std::array<SlicerDac, 6> read_dacs(const std::vector<Point>& points)
{
    std::array<SlicerDac, 6> dacs;
    for (std::size_t k = 0; k < 6; ++k) {
        std::vector<SlicerPoint> slicer;
        for (const auto& point : points)
            slicer.push_back(point[k]);
        try {
            dacs[k] = read_slicer_dac(slicer, mirror_codes);
        } catch (const std::exception& error) {
            throw std::runtime_error("slicer " + std::to_string(k) + ": " + error.what());
        }
    }
    return dacs;
}

SeedResult run_seed(const Corner& corner, const Netlist& library, std::uint64_t seed,
                    MismatchMode mode, double common_mode, const Nominal& nominal,
                    const LatchTable& latch, const FrequencyResponse& response)
{
    SeedResult result;
    const std::string name = "seed" + std::to_string(seed);
    const Draw draw = write_draw(corner, library, name, seed, mode);
    require_units(draw);

    // the DAC's bit currents and the offset mirrors on both sides
    const auto dacs = read_dacs(operating_points(corner, draw, common_mode, dac_settings(), name + "_dc"));

    // raw trip points at code 0, each after a 0
    Approximation plan;
    Block low{-1, {}, raw_tests};
    low.range_mv.fill(raw_range_mv);
    plan.blocks = {low};
    const std::array<int, 6> zero{};
    std::array<double, 2> first_edge = nominal.first_edge;
    const Approximated raw = approximate(corner, draw, common_mode, zero, plan, first_edge, name + "_raw", true);
    result.raw_mv = raw.trip_mv[0];
    result.measured = raw.found[0];

    // threshold sigma as simulated: every transistor instantiated by the deck, read back
    const auto simulated = read_delvtrand(path(corner, name + "_raw.sp"));
    if (simulated.size() != draw.mismatch.draws.size())
        throw std::runtime_error(name + ": the deck instantiates " + std::to_string(simulated.size()) +
                                 " drawn transistors of " + std::to_string(draw.mismatch.draws.size()));
    std::vector<double> volts;
    for (const auto& device : simulated)
        volts.push_back(device.delvtrand);
    result.vth_sigma_mv = 1e3 * sample_sigma(volts);

    // A slicer that trips nowhere within the DAC's reach would saturate its code and end the
    // logic's calibration. It is left at zero offset on the model, so that the others finish,
    // and counts as not measured.
    LinkConfig config;
    config.response = response;
    config.compression = linear_compression(1.0);
    config.clock_slew = nominal.slew_s;
    config.seed = seed;
    for (std::size_t k = 0; k < 6; ++k) {
        config.dac[k] = dac_curve(dacs[k], nominal.mapping);
        config.offset_mv[k] = result.measured[k] ? result.raw_mv[k] : 0.0;
        result.dac_inl_lsb = std::max({result.dac_inl_lsb, dacs[k].inl_lsb(0), dacs[k].inl_lsb(1)});
        result.superposition_pct = std::max(result.superposition_pct, dacs[k].superposition_pct);
    }

    // the logic's offset calibration on the model
    result.calibration = calibrate_offsets(config, latch);
    for (std::size_t k = 0; k < 6; ++k)
        result.model_residual_mv[k] =
            config.dac[k].trip_at(result.calibration.codes[k]) + config.offset_mv[k];

    // The codes on the transistors, approximated about the model's residual after a 0, then
    // after a 1. The model's DAC curve can miss by a third of the way the code moves the trip
    // point, so the first range grows with it.
    Block after_low{-1, {}, residual_tests};
    Block after_high{+1, {}, residual_tests};
    for (std::size_t k = 0; k < 6; ++k) {
        plan.centre_mv[k] = result.model_residual_mv[k];
        after_low.range_mv[k] =
            residual_range_mv + 0.5 * std::abs(result.model_residual_mv[k] - config.offset_mv[k]);
        after_high.range_mv[k] = hysteresis_range_mv;
    }
    plan.blocks = {after_low, after_high};
    Approximated residual = approximate(corner, draw, common_mode, result.calibration.codes, plan,
                                        first_edge, name + "_residual", false);
    const auto missed = [&] {
        for (std::size_t k = 0; k < 6; ++k)
            if (result.measured[k] && !(residual.found[0][k] && residual.found[1][k]))
                return true;
        return false;
    };
    if (missed()) {
        std::cerr << name << ": a residual lies outside its range, approximated again over +-"
                  << wide_range_mv << " mV\n";
        plan.blocks[0].range_mv.fill(wide_range_mv);
        plan.blocks[0].tests = residual_tests + 2;
        residual = approximate(corner, draw, common_mode, result.calibration.codes, plan, first_edge,
                               name + "_residual_wide", false);
    }
    for (std::size_t k = 0; k < 6; ++k) {
        if (!result.measured[k])
            continue;
        if (!residual.found[0][k] || !residual.found[1][k]) {
            std::cerr << name << ": slicer " << k << " trips outside its ranges after calibration\n";
            result.measured[k] = false;
            continue;
        }
        result.residual_low_mv[k] = residual.trip_mv[0][k];
        result.residual_high_mv[k] = residual.trip_mv[1][k];
    }
    return result;
}

}  // namespace

int main()
{
    try {
        const Corner corner = corner_from_env();
        const Netlist library = Netlist::parse(read_file(corner.netlist), corner.netlist);
        check_delvtrand(corner);

        // The runs without mismatch take the DAC units folded, the seeds take them apart.
        const Corner merged_corner = with_merged_units(corner);
        const Netlist merged_library = Netlist::parse(read_file(merged_corner.netlist), merged_corner.netlist);
        const Front front = characterise_front(merged_corner);
        const LatchTable latch = characterise_latch(merged_corner, front);
        const FrequencyResponse response = reference_chain();
        const double merge_error =
            check_merged_units(corner, library, merged_corner, merged_library, front.common_mode);
        const Nominal nominal = run_nominal(merged_corner, merged_library, front.common_mode);

        std::vector<double> raw;
        double offset_max = 0.0, model_diff = 0.0, hysteresis = 0.0, inl = 0.0, superposition = 0.0;
        double sigma_read_mv = INFINITY;
        int measured = 0, not_measured = 0;
        std::ostringstream table;
        table << "seed,slicer,raw_mv,code,model_residual_mv,residual_low_mv,residual_high_mv\n";
        for (const std::uint64_t seed : seeds) {
            const SeedResult result = run_seed(corner, library, seed, MismatchMode::full, front.common_mode,
                                               nominal, latch, response);
            const std::string prefix = "seed" + std::to_string(seed) + "_";
            // A calibration that ended in a time-out or a saturated status leaves codes that the
            // logic itself gave up on, so none of that seed's slicers counts as measured.
            const bool calibrated = result.calibration.calibrated;
            const int missing = calibrated
                                    ? int(std::count(result.measured.begin(), result.measured.end(), false))
                                    : 6;
            std::cout << figure(prefix + "vth_sigma_mv", result.vth_sigma_mv) << "\n"
                      << figure(prefix + "dac_inl_lsb", result.dac_inl_lsb) << "\n"
                      << figure(prefix + "cal_status", result.calibration.status) << "\n"
                      << figure(prefix + "cal_time_us", result.calibration.time_us) << "\n"
                      << figure(prefix + "slicers_not_measured", missing) << "\n";
            if (!result.calibration.calibrated)
                std::cerr << prefix << "calibration ended training with status "
                          << result.calibration.status << "\n";
            for (std::size_t k = 0; k < 6; ++k) {
                const std::string id = std::to_string(k);
                if (!calibrated || !result.measured[k]) {
                    table << seed << "," << k << ",,,,,\n";
                    continue;
                }
                const double low = result.residual_low_mv[k], high = result.residual_high_mv[k];
                std::cout << figure(prefix + "raw" + id + "_mv", result.raw_mv[k]) << "\n"
                          << figure(prefix + "code" + id, result.calibration.codes[k]) << "\n"
                          << figure(prefix + "model_residual" + id + "_mv", result.model_residual_mv[k]) << "\n"
                          << figure(prefix + "residual_low" + id + "_mv", low) << "\n"
                          << figure(prefix + "residual_high" + id + "_mv", high) << "\n";
                table << seed << "," << k << "," << result.raw_mv[k] << "," << result.calibration.codes[k]
                      << "," << result.model_residual_mv[k] << "," << low << "," << high << "\n";
                raw.push_back(result.raw_mv[k]);
                offset_max = std::max({offset_max, std::abs(low), std::abs(high)});
                model_diff = std::max(model_diff, std::abs(low - result.model_residual_mv[k]));
                hysteresis = std::max(hysteresis, std::abs(low - high));
                ++measured;
            }
            not_measured += missing;
            sigma_read_mv = std::min(sigma_read_mv, result.vth_sigma_mv);
            inl = std::max(inl, result.dac_inl_lsb);
            superposition = std::max(superposition, result.superposition_pct);
        }
        write_file(path(corner, "offset_results.csv"), table.str());

        std::cout << figure("common_mode_v", front.common_mode) << "\n"
                  << figure("input_noise_uv", 1e6 * front.noise_in) << "\n"
                  << figure("nominal_offset_a_mv", nominal.offset_mv[0]) << "\n"
                  << figure("nominal_offset_b_mv", nominal.offset_mv[1]) << "\n"
                  << figure("dac_inl_lsb", inl) << "\n"
                  << figure("units_merge_error_pct", merge_error) << "\n"
                  << figure("dac_superposition_pct", superposition) << "\n"
                  << figure("model_residual_diff_mv", model_diff) << "\n"
                  << figure("hysteresis_max_mv", hysteresis) << "\n"
                  << figure("raw_sigma_mv", raw.size() >= 2 ? sample_sigma(raw) : 0.0) << "\n"
                  << figure("vth_sigma_mv", sigma_read_mv) << "\n"
                  << figure("slicers_measured", measured) << "\n"
                  << figure("slicers_not_measured", not_measured) << "\n"
                  << figure("offset_max_mv", offset_max) << "\n"
                  << figure("cpu_s", cpu_seconds()) << std::endl;

        // every figure above is printed first, so a run whose draws missed the pairs shows them
        checked_raw_sigma_mv(raw, 1e3 * vth_sigma);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "offset_bench: " << error.what() << "\n";
        return 1;
    }
}
