// Model and lane benches of the slice, run by signoff at one corner
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "jelvar/bench.hpp"
#include "jelvar/decode.hpp"
#include "jelvar/latch_sweep.hpp"
#include "jelvar/latch_table.hpp"
#include "jelvar/link.hpp"
#include "jelvar/measure.hpp"
#include "jelvar/phase.hpp"
#include "jelvar/prbs.hpp"
#include "jelvar/pwl.hpp"
#include "jelvar/wave.hpp"

using namespace jelvar;

namespace {

constexpr double ui = 62.5e-12;
constexpr double clock_period = 2 * ui;
constexpr double word_period = 8 * ui;
constexpr int boost_codes = 8;
constexpr int dac_full_scale = 255;

// open-circuit differential volts of one PAM4 step at the transmitter
constexpr double volts_per_level = 0.8 / 3;

// the transmitter's 15 ps 10-90 % edges are 18.75 ps ramps
const LinkTiming tx_timing{ui, 15e-12 / 0.8, 32};

// lane timing: reset release, start of the compared window, end of the run
constexpr double reset_release = 0.5e-9;
constexpr double compare_start = 3.5e-9;
constexpr double lane_stop = 12.6e-9;

struct Chain {
    double common_mode = 0.0;
    std::array<FrequencyResponse, boost_codes> response;
    std::array<Compression, boost_codes> compression;
};

// probe codes of the six slicers, in rising order of trip point; full scale at both ends
const std::array<int, 6> dac_probes{-255, -144, -72, 72, 144, 255};

struct Dac {
    std::array<double, 6> trip_mv{};

    // smaller of the two full-scale trip points
    double full_scale_mv() const { return std::min(-trip_mv.front(), trip_mv.back()); }

    // largest mean step between neighbouring probes
    double step_max_mv() const
    {
        double step = 0.0;
        for (std::size_t k = 1; k < dac_probes.size(); ++k)
            step = std::max(step, (trip_mv[k] - trip_mv[k - 1]) / (dac_probes[k] - dac_probes[k - 1]));
        return step;
    }
};

struct Choice {
    int boost = 0;
    std::size_t phase_index = 0;
    double clock_delay_s = 0.0;
    double eye_min_mv = 0.0;
    std::array<int, 6> codes{};
};

std::string path(const Corner& corner, const std::string& name)
{
    return corner.dir + "/" + name;
}

std::map<std::string, std::string> common_fields(const Corner& corner)
{
    return {{"HEADER", corner.header}, {"NETLIST", corner.netlist}, {"ROOT", corner.root},
            {"OSDI", corner.osdi},     {"OUT", corner.dir}};
}

std::string number(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

// chain into the six slicers held in track: operating point, ac and dc transfer per boost code
Chain characterise_chain(const Corner& corner)
{
    std::ostringstream analyses;
    analyses << "op\nwrdata " << corner.dir << "/op.txt v(sinp) v(sinn)\n";
    for (int boost = 0; boost < boost_codes; ++boost) {
        for (int bit = 0; bit < 3; ++bit)
            analyses << "alter vboost" << bit << " dc=" << ((boost >> bit) & 1 ? number(corner.vdd) : "0")
                     << "\n";
        analyses << "ac lin 1024 62.5meg 64g\nwrdata " << corner.dir << "/ac" << boost
                 << ".txt v(sinp)-v(sinn)\n";
        analyses << "dc vtx -1.2 1.2 0.04\nwrdata " << corner.dir << "/dc" << boost
                 << ".txt v(sinp)-v(sinn)\n";
    }
    auto fields = common_fields(corner);
    fields["CODES"] = code_sources(0, {});
    fields["ANALYSES"] = analyses.str();
    const std::string deck = path(corner, "chain.sp");
    write_file(deck, fill_template(read_file(corner.root + "/bench/chain.sp"), fields));

    std::vector<std::string> outputs{path(corner, "op.txt")};
    for (int boost = 0; boost < boost_codes; ++boost) {
        outputs.push_back(path(corner, "ac" + std::to_string(boost) + ".txt"));
        outputs.push_back(path(corner, "dc" + std::to_string(boost) + ".txt"));
    }
    run_ngspice(deck, path(corner, "chain.log"), outputs);

    Chain chain;
    // one row of the operating point: scale, sinp, scale, sinn
    const auto op = read_numbers(path(corner, "op.txt"));
    if (op.size() != 4)
        throw std::runtime_error("chain: op.txt holds " + std::to_string(op.size()) +
                                 " numbers, not 4");
    chain.common_mode = 0.5 * (op[1] + op[3]);
    for (int boost = 0; boost < boost_codes; ++boost) {
        chain.response[boost] =
            read_wrdata_ac(path(corner, "ac" + std::to_string(boost) + ".txt"), 1).at(0);
        const auto dc = read_wrdata(path(corner, "dc" + std::to_string(boost) + ".txt"), 1).at(0);
        chain.compression[boost] = Compression{dc.t, dc.v};
    }
    return chain;
}

// Trip point of each slicer against its DAC code, read from its decisions on a slow ramp
// of the input at the CTLE's output common mode. The master's DC balance is no substitute:
// the offset device stops conducting at the clock edge before the degenerated track pair
// does, so the trip point in operation lies well inside the DC one. The ramp gives a
// decision every 3.5 mV per bank.
Dac characterise_dac(const Corner& corner, double common_mode)
{
    const double ramp = 0.68, start = 1e-9, stop = 25e-9;
    auto fields = common_fields(corner);
    fields["CODES"] = code_sources(0, dac_probes);
    fields["VLOWP"] = number(common_mode - ramp / 2);
    fields["VHIGHP"] = number(common_mode + ramp / 2);
    fields["VLOWN"] = number(common_mode + ramp / 2);
    fields["VHIGHN"] = number(common_mode - ramp / 2);
    fields["TSTART"] = number(start);
    fields["TSTOP"] = number(stop);
    const std::string deck = path(corner, "dac.sp");
    write_file(deck, fill_template(read_file(corner.root + "/bench/dac.sp"), fields));
    run_ngspice(deck, path(corner, "dac.log"), {path(corner, "dac.txt")});

    const auto waves = read_wrdata(path(corner, "dac.txt"), 9);
    Dac dac;
    for (std::size_t k = 0; k < 6; ++k) {
        const Wave& clock = waves[k < 3 ? 1 : 2];
        const Wave& output = waves[3 + k];
        // decision of each edge, read once the slave holds it
        double last_low = NAN, first_high = NAN;
        for (double edge : crossings(clock, 0.5 * corner.vdd, Edge::rising)) {
            if (edge < start || edge + 100e-12 > stop)
                continue;
            const bool high = value_at(output, edge + 100e-12) > 0.0;
            const double input = value_at(waves[0], edge);
            if (!high) {
                last_low = input;
                first_high = NAN;
            } else if (std::isnan(first_high)) {
                first_high = input;
            }
        }
        if (std::isnan(last_low) || std::isnan(first_high))
            throw std::runtime_error("dac: slicer " + std::to_string(k) + " with code " +
                                     std::to_string(dac_probes[k]) +
                                     " does not change its decision on the ramp");
        dac.trip_mv[k] = 1e3 * 0.5 * (last_low + first_high);
    }
    for (std::size_t k = 1; k < 6; ++k)
        if (!(dac.trip_mv[k] > dac.trip_mv[k - 1]))
            throw std::runtime_error("dac: the trip point does not rise with the code between " +
                                     std::to_string(dac_probes[k - 1]) + " and " +
                                     std::to_string(dac_probes[k]));
    return dac;
}

// code whose trip point is nearest the target, on the line through the probes
int dac_code(const Dac& dac, double target_mv)
{
    std::size_t k = 1;
    while (k + 1 < dac_probes.size() && target_mv > dac.trip_mv[k])
        ++k;
    const double slope = (dac.trip_mv[k] - dac.trip_mv[k - 1]) / (dac_probes[k] - dac_probes[k - 1]);
    const double code = dac_probes[k - 1] + (target_mv - dac.trip_mv[k - 1]) / slope;
    return std::clamp(int(std::lround(code)), -dac_full_scale, dac_full_scale);
}

struct ClockTiming {
    double delay = 0.0;
    double slew = 0.0;
};

// delay from the bench clock's rising crossing to cka rising at the slicer pins, and its edge
ClockTiming characterise_clock(const Corner& corner, double common_mode)
{
    auto fields = common_fields(corner);
    fields["CODES"] = code_sources(0, {});
    fields["VCM"] = number(common_mode);
    const std::string deck = path(corner, "clkdelay.sp");
    write_file(deck, fill_template(read_file(corner.root + "/bench/clkdelay.sp"), fields));
    run_ngspice(deck, path(corner, "clkdelay.log"), {path(corner, "clock.txt")});

    const auto waves = read_wrdata(path(corner, "clock.txt"), 2);
    const auto bench_edges = crossings(waves[0], 0.0, Edge::rising);
    const auto slicer_edges = crossings(waves[1], 0.5 * corner.vdd, Edge::rising);
    // the last edges, after the dividers and bias have settled
    if (bench_edges.size() < 4 || slicer_edges.size() < 2)
        throw std::runtime_error("clock: too few clock edges in the run");
    const double slicer_edge = slicer_edges.back();
    double delay = -1.0;
    for (double edge : bench_edges)
        if (edge < slicer_edge)
            delay = slicer_edge - edge;
    if (!(delay > 0.0 && delay < clock_period))
        throw std::runtime_error("clock: no bench edge before the last cka edge");

    // 10-90 % time of the same cka edge
    const auto low = crossings(waves[1], 0.1 * corner.vdd, Edge::rising);
    const auto high = crossings(waves[1], 0.9 * corner.vdd, Edge::rising);
    const auto before = std::upper_bound(low.begin(), low.end(), slicer_edge);
    const auto after = std::upper_bound(high.begin(), high.end(), slicer_edge);
    if (before == low.begin() || after == high.end())
        throw std::runtime_error("clock: the last cka edge has no 10 % or 90 % crossing");
    return {delay, *after - *(before - 1)};
}

// boost and phase by the largest smallest eye, codes from the level means
Choice scan(const Chain& chain, const Dac& dac, double clock_delay, const std::vector<int>& pattern,
            std::vector<Eye>& best_eyes)
{
    Choice best;
    best.eye_min_mv = -1e9;
    best_eyes.clear();
    for (int boost = 0; boost < boost_codes; ++boost) {
        const auto eyes = link_eye(chain.response[boost], chain.compression[boost], pattern,
                                   volts_per_level, tx_timing);
        const auto heights = eye_min_mv(eyes);
        PhasePick pick;
        try {
            pick = pick_phase(heights);
        } catch (const std::exception&) {
            continue;
        }
        std::cerr << "scan: boost " << boost << " eye " << heights[pick.index] << " mV at phase "
                  << pick.index << "/32\n";
        if (heights[pick.index] > best.eye_min_mv) {
            best.boost = boost;
            best.phase_index = pick.index;
            best.eye_min_mv = heights[pick.index];
            best_eyes = eyes;
        }
    }
    if (best_eyes.empty())
        throw std::runtime_error("scan: the model's eye is closed at every boost code");

    const double sample_s = ui * double(best.phase_index) / 32.0;
    best.clock_delay_s = std::fmod(sample_s - clock_delay + 4 * ui, ui);

    // thresholds halfway between adjacent level means, the middle one included
    const auto& means = best_eyes[best.phase_index].mean_mv;
    for (int bank = 0; bank < 2; ++bank)
        for (int k = 0; k < 3; ++k) {
            best.codes[3 * bank + k] = dac_code(dac, 0.5 * (means[k] + means[k + 1]));
        }
    return best;
}

// latch tables from sweeps of the slicer's master at this corner
LatchTable characterise_latch(const Corner& corner, double common_mode)
{
    SweepPlan plan;
    plan.vcm_in = common_mode;
    const std::string deck = path(corner, "latch.sp");
    const std::string sweep = path(corner, "latch_sweep.txt");
    write_file(deck, "* Jelvar latch sweeps\n.control\npre_osdi " + corner.osdi + "\n.endc\n" +
                         latch_sweep_deck(corner.header, corner.netlist, sweep, plan));
    run_ngspice(deck, path(corner, "latch.log"), {sweep});
    const LatchTable table = build_latch_tables(read_sweep(sweep));
    table.save(path(corner, "latch_table.txt"));
    return table;
}

// Input at which the latch reads the wrong side with probability 1e-12,
// for a signal crossing the sampling instant with the given slope.
double input_at_1e12(const LatchTable& table, double slope, double slew)
{
    double low = 0.0, high = 0.1;
    if (table.decide(high, slope, slew, 0.0).p0 > 1e-12)
        throw std::runtime_error("latch: error rate above 1e-12 even at 100 mV");
    for (int step = 0; step < 60; ++step) {
        const double mid = 0.5 * (low + high);
        (table.decide(mid, slope, slew, 0.0).p0 > 1e-12 ? low : high) = mid;
    }
    return high;
}

// Smallest vertical margin at 1e-12: half of each eye less the latch's input
// for 1e-12, with the slope of the eye's edges at the sampling phase.
double margin_1e12_mv(const std::vector<Eye>& eyes, std::size_t phase, const LatchTable& table,
                      double slew)
{
    const std::size_t n = eyes.size();
    const Eye& before = eyes[(phase + n - 1) % n];
    const Eye& after = eyes[(phase + 1) % n];
    const double dt = 2 * ui / double(n);
    double margin = 1e9;
    for (std::size_t p = 0; p < 3; ++p) {
        const auto edge = [&](const Eye& eye, double side) {
            return eye.centre_mv[p] + side * 0.5 * eye.height_mv[p];
        };
        const double slope = 1e-3 * std::max(std::abs(edge(after, 1) - edge(before, 1)),
                                             std::abs(edge(after, -1) - edge(before, -1))) / dt;
        const double half = 0.5 * eyes[phase].height_mv[p];
        margin = std::min(margin, half - 1e3 * input_at_1e12(table, slope, slew));
    }
    return margin;
}

struct Model {
    Chain chain;
    Dac dac;
    ClockTiming clock;
    Choice choice;
    double margin_1e12_mv = 0.0;
};

Model run_model(const Corner& corner, const std::vector<int>& pattern)
{
    Model model;
    model.chain = characterise_chain(corner);
    model.dac = characterise_dac(corner, model.chain.common_mode);
    model.clock = characterise_clock(corner, model.chain.common_mode);
    std::vector<Eye> eyes;
    model.choice = scan(model.chain, model.dac, model.clock.delay, pattern, eyes);
    const LatchTable latch = characterise_latch(corner, model.chain.common_mode);
    model.margin_1e12_mv = margin_1e12_mv(eyes, model.choice.phase_index, latch, model.clock.slew);
    std::cerr << "model: common mode " << model.chain.common_mode << " V, DAC full scale "
              << model.dac.full_scale_mv() << " mV, clock delay " << model.clock.delay * 1e12
              << " ps\n";
    return model;
}

void print_model(const Model& model)
{
    std::cout << figure("boost", model.choice.boost) << "\n"
              << figure("phase_ps", model.choice.clock_delay_s * 1e12) << "\n"
              << figure("model_eye_min_mv", model.choice.eye_min_mv) << "\n"
              << figure("dac_full_scale_mv", model.dac.full_scale_mv()) << "\n"
              << figure("dac_step_max_mv", model.dac.step_max_mv()) << "\n"
              << figure("clock_delay_ps", model.clock.delay * 1e12) << "\n"
              << figure("clock_slew_ps", model.clock.slew * 1e12) << "\n"
              << figure("margin_1e12_mv", model.margin_1e12_mv) << "\n";
    for (std::size_t k = 0; k < 6; ++k)
        std::cout << figure("code" + std::to_string(k), model.choice.codes[k]) << "\n";
}

// Demux word bits of both banks, read mid-window after each pha0 rising edge and
// the first phb0 rising edge after it, so bank B's word holds the symbols that
// follow bank A's.
std::pair<BankBits, BankBits> bank_bits(const std::vector<Wave>& words, const Wave& pha0,
                                        const Wave& phb0, double vdd)
{
    const auto b_edges = crossings(phb0, 0.5 * vdd, Edge::rising);
    BankBits bank_a, bank_b;
    const auto read = [&](BankBits& bits, std::size_t first, double at) {
        for (std::size_t k = 0; k < 3; ++k) {
            std::array<int, 4> q{};
            for (std::size_t j = 0; j < 4; ++j)
                q[j] = value_at(words.at(first + 4 * k + j), at) > 0.5 * vdd ? 1 : 0;
            bits[k].push_back(q);
        }
    };
    for (double a_edge : crossings(pha0, 0.5 * vdd, Edge::rising)) {
        const auto b_edge = std::upper_bound(b_edges.begin(), b_edges.end(), a_edge);
        if (a_edge < compare_start || b_edge == b_edges.end() ||
            *b_edge + 0.5 * word_period > lane_stop - 10e-12)
            continue;
        read(bank_a, 0, a_edge + 0.5 * word_period);
        read(bank_b, 12, *b_edge + 0.5 * word_period);
    }
    return {bank_a, bank_b};
}

// slicer input folded at every sampling edge, +-1 UI, for the eye plot
void write_eye_traces(const std::string& file, const Wave& input, const std::vector<double>& times,
                      const std::vector<int>& levels)
{
    std::ostringstream out;
    out << "trace,level,t_ps,mv\n";
    for (std::size_t i = 0; i < times.size(); ++i)
        for (int step = -64; step <= 64; ++step) {
            const double t = times[i] + step * ui / 64;
            if (t < input.t.front() || t > input.t.back())
                continue;
            out << i << "," << levels[i] << "," << number(step * ui / 64 * 1e12) << ","
                << number(1e3 * value_at(input, t)) << "\n";
        }
    write_file(file, out.str());
}

std::string lane_loads()
{
    // a flip-flop D pin of the logic: an inverter of the kit's INVx1 size
    std::ostringstream out;
    for (const char* bank : {"da", "db"})
        for (int i = 0; i < 12; ++i) {
            const std::string net = std::string(bank) + std::to_string(i);
            out << "Nld" << net << "n ld" << net << " " << net << " vss vss nmos_rvt l=20n nfin=3\n"
                << "Nld" << net << "p ld" << net << " " << net << " vdd vdd pmos_rvt l=20n nfin=3\n";
        }
    out << "Nldclkn ldclk clk2g vss vss nmos_rvt l=20n nfin=3\n"
        << "Nldclkp ldclk clk2g vdd vdd pmos_rvt l=20n nfin=3\n";
    return out.str();
}

// JELVAR_PHASE_OFFSET_UI moves the bench clock from the model's phase, for the sweep
// around the chosen phase; unset, the lane runs at the model's phase.
double phase_offset_ui()
{
    const char* text = std::getenv("JELVAR_PHASE_OFFSET_UI");
    if (!text || !*text)
        return 0.0;
    char* end = nullptr;
    const double offset = std::strtod(text, &end);
    if (*end != '\0' || !std::isfinite(offset) || std::abs(offset) > 0.5)
        throw std::runtime_error("JELVAR_PHASE_OFFSET_UI = '" + std::string(text) +
                                 "' is not a number within +-0.5");
    return offset;
}

void run_lane(const Corner& corner, const Model& model, const std::vector<int>& pattern)
{
    const Choice& choice = model.choice;
    const double offset_ui = phase_offset_ui();
    TxSpec tx;
    tx.repeat = int(std::ceil(lane_stop / (ui * double(pattern.size())))) + 1;
    write_tx_pwl(pattern, tx, path(corner, "txp.sp"), path(corner, "txn.sp"));

    std::string words;
    for (const char* bank : {"da", "db"})
        for (int i = 0; i < 12; ++i)
            words += std::string(" v(") + bank + std::to_string(i) + ")";

    auto fields = common_fields(corner);
    fields["PWLP"] = path(corner, "txp.sp");
    fields["PWLN"] = path(corner, "txn.sp");
    // a whole clock period added keeps the delay positive for a negative offset
    fields["CLKDELAY"] = number(choice.clock_delay_s + offset_ui * ui + clock_period);
    fields["TRST"] = number(reset_release);
    fields["TRSTE"] = number(reset_release + 20e-12);
    fields["CODES"] = code_sources(choice.boost, choice.codes);
    fields["LOADS"] = lane_loads();
    fields["TSTEP"] = "1p";
    fields["TSTOP"] = number(lane_stop);
    fields["TMAX"] = "2p";
    fields["WORDS"] = words;
    const std::string deck = path(corner, "lane.sp");
    write_file(deck, fill_template(read_file(corner.root + "/bench/lane.sp"), fields));
    run_ngspice(deck, path(corner, "lane.log"),
                {path(corner, "analog.txt"), path(corner, "demux_a.txt"),
                 path(corner, "demux_b.txt"), path(corner, "words.txt")});

    const auto analog = read_wrdata(path(corner, "analog.txt"), 6);
    const Wave& input = analog[0];
    if (input.t.empty() || input.t.back() < lane_stop - 2e-12)
        throw std::runtime_error("lane: the transient stopped at " +
                                 number(input.t.empty() ? 0.0 : input.t.back()) + " s");

    // slicer input at each bank's switch-clock edge, both banks in time order
    std::vector<double> times;
    for (const Wave* clock : {&analog[1], &analog[2]})
        for (double edge : crossings(*clock, 0.5 * corner.vdd, Edge::rising))
            if (edge >= compare_start && edge <= lane_stop - ui)
                times.push_back(edge);
    std::sort(times.begin(), times.end());
    const auto volts = values_at(input, times);
    const auto levels = align_levels(volts, pattern);
    const Eye eye = eye_from_samples(levels, volts);
    // a shift of a whole UI samples the neighbours, so the scan always closes
    const int steps = 32;
    const double width_ui = eye_width_ui(eye_scan_mv(input, times, levels, ui / 32, steps), steps);

    write_eye_traces(path(corner, "eye_traces.csv"), input, times, levels);

    // supply power into the board side of the package
    Wave current = analog[3];
    for (double& i : current.v)
        i = -i;
    Wave supply{current.t, std::vector<double>(current.t.size(), corner.vdd)};
    const double energy = energy_pj_bit(current, supply, compare_start, lane_stop);

    const auto word_waves = read_wrdata(path(corner, "words.txt"), 24);

    // die supply over the compared symbols, to show it has settled
    double supply_low = 1e9, supply_high = -1e9;
    for (std::size_t i = 0; i < analog[4].t.size(); ++i)
        if (analog[4].t[i] >= compare_start) {
            supply_low = std::min(supply_low, analog[4].v[i]);
            supply_high = std::max(supply_high, analog[4].v[i]);
        }

    // demux capture timing at every capture flop
    const auto demux_a = read_wrdata(path(corner, "demux_a.txt"), 7);
    const auto demux_b = read_wrdata(path(corner, "demux_b.txt"), 7);
    std::vector<CaptureTiming> flops;
    for (const auto* demux : {&demux_a, &demux_b})
        for (std::size_t k = 0; k < 3; ++k)
            for (std::size_t j = 0; j < 4; ++j)
                flops.push_back(capture_timing((*demux)[4 + k], (*demux)[j], 0.5 * corner.vdd,
                                               compare_start, lane_stop));
    const CaptureTiming timing = worst_timing(flops);

    // valid window of da and db around clk2g, where the logic will capture them; an output
    // that holds one value over the window (a short run can miss a level on one bit) sets no
    // setup or hold
    std::vector<CaptureTiming> logic_inputs;
    for (std::size_t i = 0; i < 24; ++i) {
        const auto changes = crossings(word_waves[i], 0.5 * corner.vdd, Edge::either);
        if (std::none_of(changes.begin(), changes.end(),
                         [](double t) { return t >= compare_start && t <= lane_stop; }))
            continue;
        logic_inputs.push_back(capture_timing(word_waves[i], analog[5], 0.5 * corner.vdd,
                                              compare_start, lane_stop));
    }
    const CaptureTiming logic_timing = worst_timing(logic_inputs);

    // decode the words and compare with the pattern
    const auto [bank_a, bank_b] = bank_bits(word_waves, demux_a[0], demux_b[0], corner.vdd);
    const Comparison comparison = compare_pattern(bank_a, bank_b, pattern);

    const double agree = 100.0 * std::abs(choice.eye_min_mv - eye.min_mv) / std::abs(eye.min_mv);
    std::cout << figure("phase_offset_ui", offset_ui) << "\n"
              << figure("symbol_errors", double(comparison.symbol_errors)) << "\n"
              << figure("symbols_compared", double(comparison.symbols_compared)) << "\n"
              << figure("eye_min_mv", eye.min_mv) << "\n"
              << figure("eye_lower_mv", eye.height_mv[0]) << "\n"
              << figure("eye_middle_mv", eye.height_mv[1]) << "\n"
              << figure("eye_upper_mv", eye.height_mv[2]) << "\n"
              << figure("eye_width_ui", width_ui) << "\n"
              << figure("energy_pj_bit", energy) << "\n"
              << figure("supply_ripple_mv", 1e3 * (supply_high - supply_low)) << "\n"
              << figure("eye_agree_pct", agree) << "\n"
              << figure("demux_margin_ps", timing.margin_ps) << "\n"
              << figure("demux_setup_ps", timing.setup_ps) << "\n"
              << figure("demux_hold_ps", timing.hold_ps) << "\n"
              << figure("clk2g_setup_ps", logic_timing.setup_ps) << "\n"
              << figure("clk2g_hold_ps", logic_timing.hold_ps) << "\n";
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        const std::string mode = argc == 2 ? argv[1] : "";
        if (mode != "model" && mode != "lane")
            throw std::runtime_error("usage: jelvar_bench model|lane");
        const Corner corner = corner_from_env();
        const auto pattern = prbs7_pam4();
        const Model model = run_model(corner, pattern);
        print_model(model);
        if (mode == "lane")
            run_lane(corner, model, pattern);
        std::cout << figure("cpu_s", cpu_seconds()) << std::endl;
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "jelvar_bench: " << error.what() << "\n";
        return 1;
    }
}
