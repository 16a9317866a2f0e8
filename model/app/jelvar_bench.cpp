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
#include <utility>
#include <vector>

#include "jelvar/bench.hpp"
#include "jelvar/dac.hpp"
#include "jelvar/decode.hpp"
#include "jelvar/latch_sweep.hpp"
#include "jelvar/latch_table.hpp"
#include "jelvar/link.hpp"
#include "jelvar/linksim.hpp"
#include "jelvar/measure.hpp"
#include "jelvar/phase.hpp"
#include "jelvar/prbs.hpp"
#include "jelvar/pwl.hpp"
#include "jelvar/ripple.hpp"
#include "jelvar/units.hpp"
#include "jelvar/wave.hpp"
#include "logic_link.hpp"

using namespace jelvar;

namespace {

constexpr double ui = 62.5e-12;
constexpr double clock_period = 2 * ui;
constexpr double word_period = 8 * ui;
constexpr int boost_codes = 8;
constexpr int phase_steps = 32;

// open-circuit differential volts of one PAM4 step at the transmitter
constexpr double volts_per_level = 0.8 / 3;

// the transmitter's 15 ps 10-90 % edges are 18.75 ps ramps
const LinkTiming tx_timing{ui, 15e-12 / 0.8, phase_steps};

// sampling phase: centre of the region where the smallest eye keeps half of its best height
constexpr double phase_fraction = 0.5;

// phase margins are measured to where the model's smallest eye falls below the
// specification's smallest eye on transistors
constexpr double margin_level_mv = 45.0;

// Lane timing: reset release, start of the compared window, end of the run. The die supply
// stays within 0.8 mV from 1 ns on at tt and 1.3 mV at ff_cold, and 8.5 ns holds at least 16
// words of both banks, 128 symbols, whatever the phase of the 2 GHz clocks. Opening the window
// at 1.5 ns instead of 2.5 ns left the smallest eye, its width, the symbol count and the
// demultiplexer margin unchanged at tt and ff_cold.
constexpr double reset_release = 0.5e-9;
constexpr double compare_start = 1.5e-9;
constexpr double lane_stop = 10.0e-9;

struct Chain {
    double common_mode = 0.0;
    std::array<FrequencyResponse, boost_codes> response;
    Compression compression;
};

struct Choice {
    int boost = 0;
    double phase = 0.0;            // steps of 1/32 UI from the start of the sent symbol
    std::size_t phase_index = 0;   // grid step nearest the phase
    double clock_delay_s = 0.0;
    double eye_min_mv = 0.0;
    PhaseMargins margins_ui;
    std::array<int, 6> codes{};  // halfway between the model's level means
};

// With fast devices the transients of the six slicers stop with a time step too small at a
// 2 ps maximum step, and complete at 1 ps, which costs about half as much CPU again.
std::string max_step(const Corner& corner)
{
    return corner.process == "ff" ? "1p" : "2p";
}

std::string path(const Corner& corner, const std::string& name)
{
    return corner.dir + "/" + name;
}

std::map<std::string, std::string> common_fields(const Corner& corner)
{
    return {{"HEADER", corner.header}, {"NETLIST", corner.netlist}, {"ROOT", corner.root},
            {"OSDI", corner.osdi_load}, {"OUT", corner.dir}};
}

std::string number(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string boost_alters(const Corner& corner, int boost)
{
    std::ostringstream out;
    for (int bit = 0; bit < 3; ++bit)
        out << "alter vboost" << bit << " dc=" << ((boost >> bit) & 1 ? number(corner.vdd) : "0")
            << "\n";
    return out.str();
}

// Chain into the six slicers held in track: operating point, ac transfer per boost code
// and one dc transfer. The boost switches capacitors only, so the dc transfer holds for
// every code.
Chain characterise_chain(const Corner& corner)
{
    std::ostringstream analyses;
    analyses << "op\nwrdata " << corner.dir << "/op.txt v(sinp) v(sinn)\n"
             << "dc vtx -0.9 0.9 0.05\nwrdata " << corner.dir << "/dc.txt v(sinp)-v(sinn)\n";
    for (int boost = 0; boost < boost_codes; ++boost)
        analyses << boost_alters(corner, boost) << "ac lin 1024 62.5meg 64g\nwrdata " << corner.dir
                 << "/ac" << boost << ".txt v(sinp)-v(sinn)\n";
    auto fields = common_fields(corner);
    fields["CODES"] = code_sources(0, {});
    fields["ANALYSES"] = analyses.str();
    const std::string deck = path(corner, "chain.sp");
    write_file(deck, fill_template(read_file(corner.root + "/bench/chain.sp"), fields));

    std::vector<std::string> outputs{path(corner, "op.txt"), path(corner, "dc.txt")};
    for (int boost = 0; boost < boost_codes; ++boost)
        outputs.push_back(path(corner, "ac" + std::to_string(boost) + ".txt"));
    run_ngspice(deck, path(corner, "chain.log"), outputs);

    Chain chain;
    // one row of the operating point: scale, sinp, scale, sinn
    const auto op = read_numbers(path(corner, "op.txt"));
    if (op.size() != 4)
        throw std::runtime_error("chain: op.txt holds " + std::to_string(op.size()) +
                                 " numbers, not 4");
    chain.common_mode = 0.5 * (op[1] + op[3]);
    const auto dc = read_wrdata(path(corner, "dc.txt"), 1).at(0);
    chain.compression = Compression{dc.t, dc.v};
    for (int boost = 0; boost < boost_codes; ++boost)
        chain.response[boost] =
            read_wrdata_ac(path(corner, "ac" + std::to_string(boost) + ".txt"), 1).at(0);
    return chain;
}

// Input-referred noise of slicer 0 in track behind the CTLE: the noise integrated at its
// master's output from 10 MHz to 200 GHz, over the master's gain from the slicer input at
// 62.5 MHz. The other five slicers load the CTLE as in the lane.
double characterise_noise(const Corner& corner, int boost)
{
    std::ostringstream analyses;
    analyses << "noise v(xsl0.masterp,xsl0.mastern) vtx dec 10 10meg 200g\n"
             << "wrdata " << corner.dir << "/noise.txt onoise_total\n"
             << "ac lin 4 62.5meg 250meg\nwrdata " << corner.dir
             << "/gain.txt v(sinp)-v(sinn) v(xsl0.masterp)-v(xsl0.mastern)\n";
    auto fields = common_fields(corner);
    fields["CODES"] = code_sources(boost, {});
    fields["ANALYSES"] = analyses.str();
    const std::string deck = path(corner, "noise.sp");
    write_file(deck, fill_template(read_file(corner.root + "/bench/chain.sp"), fields));
    run_ngspice(deck, path(corner, "noise.log"), {path(corner, "noise.txt"), path(corner, "gain.txt")});

    // the integrated plot's scale is the vector itself, so the row repeats the total
    const auto total = read_numbers(path(corner, "noise.txt"));
    if (total.size() != 2 || total[0] != total[1] || !(total[1] > 0.0))
        throw std::runtime_error("noise: noise.txt does not hold one positive total");
    const auto gain = read_wrdata_ac(path(corner, "gain.txt"), 2);
    const double track_gain = std::abs(gain[1].h.at(0) / gain[0].h.at(0));
    if (!(track_gain > 0.1 && track_gain < 100.0))
        throw std::runtime_error("noise: master gain " + number(track_gain) + " is not plausible");
    return total[1] / track_gain;
}

struct ClockTiming {
    double delay = 0.0;
    double slew = 0.0;
    std::array<Pulse, 4> switches;   // cka, cka_b, ckb, ckb_b at the slicer pins
};

// Delay from the bench clock's rising crossing to cka rising at the slicer pins, its edge,
// and the edges of the four switch clocks for the DAC runs
ClockTiming characterise_clock(const Corner& corner, double common_mode)
{
    auto fields = common_fields(corner);
    fields["CODES"] = code_sources(0, {});
    fields["VCM"] = number(common_mode);
    fields["TMAX"] = max_step(corner);
    const std::string deck = path(corner, "clkdelay.sp");
    write_file(deck, fill_template(read_file(corner.root + "/bench/clkdelay.sp"), fields));
    run_ngspice(deck, path(corner, "clkdelay.log"), {path(corner, "clock.txt")});

    const auto waves = read_wrdata(path(corner, "clock.txt"), 5);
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

    ClockTiming timing{delay, *after - *(before - 1), {}};
    for (std::size_t k = 0; k < 4; ++k)
        timing.switches[k] = fit_pulse(waves[1 + k], 0.0, corner.vdd, clock_period);
    return timing;
}

// The four switch clocks with the edges of the clock buffer's, each behind 10 ohm. Against
// the clock buffer itself in the same deck, the trip points move by up to 8 mV at full
// scale and 3 mV elsewhere (tt), and the run costs a third.
std::string switch_clocks(const ClockTiming& clock, double vdd)
{
    const char* names[] = {"cka", "cka_b", "ckb", "ckb_b"};
    std::ostringstream out;
    for (std::size_t k = 0; k < 4; ++k) {
        const Pulse& pulse = clock.switches[k];
        out << "v" << names[k] << " " << names[k] << "src 0 pulse(0 " << number(vdd) << " "
            << number(pulse.delay) << " " << number(pulse.rise) << " " << number(pulse.fall) << " "
            << number(pulse.width) << " " << number(clock_period) << ")\nr" << names[k] << " "
            << names[k] << "src " << names[k] << " 10\n";
    }
    return out.str();
}

// differential input ramp of one slicer, mV
struct Ramp {
    double low_mv = 0.0;
    double high_mv = 0.0;
};

struct Trips {
    std::array<double, 6> rising{};
    std::array<double, 6> falling{};   // NaN unless the ramps came back down
};

// One DAC run: slicer k decides on its own ramp with code codes[k], one decision per 125 ps,
// and its trip point is read from the decisions. With back set, each ramp goes up over half
// the decisions and down again over the other half.
Trips dac_trips(const Corner& corner, double common_mode, const ClockTiming& clock,
                const std::array<int, 6>& codes, const std::array<Ramp, 6>& ramps, int decisions,
                const std::string& name, bool back = false)
{
    const double start = 0.15e-9, stop = start + decisions * clock_period, hold = 100e-12;
    const double apex = back ? start + (decisions / 2) * clock_period : stop;

    // Each side follows the common mode until it would pass 20 mV below vdd, and is held
    // there while the other side goes on, as the CTLE's own outputs saturate.
    const double top = corner.vdd - 0.02;
    const auto sides = [&](double mv) {
        const double x = 1e-3 * mv;
        const double high = std::min(common_mode + 0.5 * std::abs(x), top);
        const std::pair<double, double> pn = x >= 0 ? std::pair{high, high - x} : std::pair{high + x, high};
        if (pn.first < 0.0 || pn.second < 0.0)
            throw std::runtime_error(name + ": a ramp to " + number(mv) + " mV leaves the rails");
        return pn;
    };

    std::ostringstream sources, outputs;
    for (std::size_t k = 0; k < 6; ++k) {
        // ramp corners in time: its ends and where a side starts or stops being held
        const Ramp& ramp = ramps[k];
        std::vector<std::pair<double, double>> corners{{start, ramp.low_mv}, {apex, ramp.high_mv}};
        if (back)
            corners.emplace_back(stop, ramp.low_mv);
        for (double held : {-2e3 * (top - common_mode), 2e3 * (top - common_mode)})
            if (held > ramp.low_mv && held < ramp.high_mv) {
                const double part = (held - ramp.low_mv) / (ramp.high_mv - ramp.low_mv);
                corners.emplace_back(start + (apex - start) * part, held);
                if (back)
                    corners.emplace_back(stop - (stop - apex) * part, held);
            }
        std::sort(corners.begin(), corners.end());

        const std::string id = std::to_string(k);
        for (const bool positive : {true, false}) {
            const std::string pin = positive ? "p" : "n";
            const auto level = [&](double mv) {
                const auto pn = sides(mv);
                return number(positive ? pn.first : pn.second);
            };
            sources << "vin" << pin << id << " ins" << pin << id << " 0 pwl(0 " << level(ramp.low_mv);
            for (const auto& [t, mv] : corners)
                sources << " " << number(t) << " " << level(mv);
            sources << ")\nrin" << pin << id << " ins" << pin << id << " in" << pin << id
                    << " 250\ncwin" << pin << id << " in" << pin << id << " 0 {1f*wire*cspread}\n";
        }
        outputs << " v(inp" << id << ")-v(inn" << id << ") v(so" << id << "p)-v(so" << id << "n)";
    }

    auto fields = common_fields(corner);
    fields["CODES"] = code_sources(0, codes);
    fields["CLOCKS"] = switch_clocks(clock, corner.vdd);
    fields["RAMPS"] = sources.str();
    fields["TSTOP"] = number(stop);
    fields["TMAX"] = max_step(corner);
    fields["OUTPUTS"] = outputs.str();
    fields["DATA"] = path(corner, name + ".txt");
    const std::string deck = path(corner, name + ".sp");
    write_file(deck, fill_template(read_file(corner.root + "/bench/dac.sp"), fields));
    run_ngspice(deck, path(corner, name + ".log"), {path(corner, name + ".txt")});

    const auto waves = read_wrdata(path(corner, name + ".txt"), 14);
    Trips trips;
    trips.falling.fill(NAN);
    for (std::size_t k = 0; k < 6; ++k) {
        const auto trip = [&](double from, double to) {
            return 1e3 * trip_point(waves[2 + 2 * k], waves[k < 3 ? 0 : 1], waves[3 + 2 * k],
                                    0.5 * corner.vdd, from, to, hold);
        };
        try {
            trips.rising[k] = trip(start, apex);
            if (back)
                trips.falling[k] = trip(apex, stop);
        } catch (const std::exception& error) {
            throw std::runtime_error(name + ": slicer " + std::to_string(k) + " with code " +
                                     std::to_string(codes[k]) + ": " + error.what());
        }
    }
    return trips;
}

// Trip point of each slicer against its DAC code, read from its decisions on slow ramps of
// the input at the CTLE's output common mode. The master's DC balance is no substitute:
// the offset device stops conducting at the clock edge before the degenerated track pair
// does, so the trip point in operation lies well inside the DC one. A coarse ramp over
// +-600 mV, 40 mV a decision, finds each trip point, and a fine ramp of 2 mV a decision
// over 48 mV about it measures it.
Dac characterise_dac(const Corner& corner, double common_mode, const ClockTiming& clock)
{
    // Full scale stays below 600 mV, and code 72 trips at least 85 mV from zero on its own side
    // at every corner. Each coarse ramp covers its probe's side and 40 mV of the other, which
    // halves the run, on the same 40 mV grid as a ramp over both sides.
    const double span_mv = 600.0, step_mv = 40.0;
    std::array<Ramp, 6> coarse;
    for (std::size_t k = 0; k < 6; ++k)
        coarse[k] = dac_probes[k] < 0 ? Ramp{-span_mv, step_mv} : Ramp{-step_mv, span_mv};
    const auto found = dac_trips(corner, common_mode, clock, dac_probes, coarse,
                                 int(std::ceil((span_mv + step_mv) / step_mv)), "dac_coarse").rising;

    std::array<Ramp, 6> fine;
    for (std::size_t k = 0; k < 6; ++k)
        fine[k] = {found[k] - 24.0, found[k] + 24.0};
    Dac dac;
    dac.trip_mv = dac_trips(corner, common_mode, clock, dac_probes, fine, 24, "dac_fine").rising;
    dac.check();
    return dac;
}

// boost and phase from the smallest eye against phase, codes from the level means
Choice scan(const Chain& chain, const Dac& dac, double clock_delay, const std::vector<int>& pattern,
            std::vector<Eye>& chosen_eyes)
{
    std::vector<std::vector<Eye>> eyes;
    std::vector<std::vector<double>> heights;
    for (int boost = 0; boost < boost_codes; ++boost) {
        eyes.push_back(link_eye(chain.response[boost], chain.compression, pattern, volts_per_level,
                                tx_timing));
        heights.push_back(eye_min_mv(eyes.back()));
        const auto top = std::max_element(heights.back().begin(), heights.back().end());
        std::cerr << "scan: boost " << boost << " largest eye " << *top << " mV at phase "
                  << top - heights.back().begin() << "/" << phase_steps << "\n";
    }
    const BoostPhase pick = pick_boost_phase(heights, phase_fraction);
    std::cerr << "scan: boost " << pick.boost << ", eye " << pick.region.height_mv
              << " mV at phase " << pick.region.centre << "/" << phase_steps << ", width "
              << pick.region.width << " steps at " << phase_fraction << " of the largest eye\n";

    Choice choice;
    choice.boost = int(pick.boost);
    choice.phase = pick.region.centre;
    choice.phase_index = pick.region.index;
    choice.eye_min_mv = pick.region.height_mv;
    const PhaseMargins margins = phase_margins(heights[pick.boost], choice.phase, margin_level_mv);
    choice.margins_ui = {margins.early / phase_steps, margins.late / phase_steps};
    chosen_eyes = eyes[pick.boost];

    const double sample_s = ui * choice.phase / phase_steps;
    choice.clock_delay_s = std::fmod(sample_s - clock_delay + 4 * ui, ui);

    // thresholds halfway between adjacent level means, the middle one included
    const auto& means = chosen_eyes[choice.phase_index].mean_mv;
    for (int bank = 0; bank < 2; ++bank)
        for (int k = 0; k < 3; ++k)
            choice.codes[3 * bank + k] = dac_code(dac, 0.5 * (means[k] + means[k + 1]));
    return choice;
}

// latch tables from sweeps of the slicer's master at this corner
LatchTable characterise_latch(const Corner& corner, double common_mode, double noise_in)
{
    SweepPlan plan;
    plan.vcm_in = common_mode;
    const std::string deck = path(corner, "latch.sp");
    const std::string sweep = path(corner, "latch_sweep.txt");
    write_file(deck, "* Jelvar latch sweeps\n.control\n" + corner.osdi_load + "\n.endc\n" +
                         latch_sweep_deck(corner.header, corner.netlist, sweep, plan));
    run_ngspice(deck, path(corner, "latch.log"), {sweep});
    LatchAssumptions assumptions;
    assumptions.noise_in = noise_in;
    const LatchTable table = build_latch_tables(read_sweep(sweep), assumptions);
    table.save(path(corner, "latch_table.txt"));
    return table;
}

struct Model {
    Chain chain;
    Dac dac;
    ClockTiming clock;
    Choice choice;
    double noise_in = 0.0;
    double margin_1e12_mv = 0.0;           // at the trained trip points
    double margin_1e12_centred_mv = 0.0;   // with each trip point at its eye's centre
    double latch_trip_mv = 0.0;   // where the tables read 1 and 0 equally often
    std::array<DacCurve, 6> curves;
    std::array<double, 6> zero_trip_mv{};  // each bank at codes -1, 0 and 1
    int probe_rounds = 0;
    bool probes_converged = false;
    TrainingResult training;
};

// The logic trains the slice from reset on the link model: PRBS13Q from the transmitter,
// the corner's chain at the chosen boost and phase, and every decision drawn from the
// corner's latch tables with the measured noise. The noise is all in the tables, so none
// is added ahead of the slicers.
TrainingResult train(const Corner& corner, const Model& model, const LatchTable& latch,
                     const std::array<DacCurve, 6>& curves)
{
    TrainingSetup setup;
    setup.response.assign(model.chain.response.begin(), model.chain.response.end());
    setup.compression.assign(boost_codes, model.chain.compression);
    setup.boost = model.choice.boost;
    setup.link.phase_index = model.choice.phase_index;
    setup.link.timing = tx_timing;
    setup.link.volts_per_level = volts_per_level;
    setup.link.clock_slew = model.clock.slew;
    setup.link.dac = curves;
    setup.link.seed = 1;

    const TrainingResult result = train_logic(setup, latch);
    write_trace_csv(path(corner, "training_trace.csv"), result.trace);
    std::cerr << "training: status " << result.status << " after " << result.symbols
              << " symbols, " << result.train_time_us << " us\n";
    return result;
}

constexpr int max_probe_rounds = 4;

// each bank's three slicers about the sign change
constexpr std::array<int, 6> zero_codes{-1, 0, 1, -1, 0, 1};

// Trip points at the given codes on transistors: one decision a mV up over twice reach_mv
// about the trip point that the model's curves expect there, and down again
Trips trained_trips(const Corner& corner, const Model& model, const std::array<int, 6>& codes,
                    const std::string& name, int reach_mv = 8)
{
    std::array<Ramp, 6> ramps;
    for (std::size_t k = 0; k < 6; ++k) {
        const double expected = model.curves[k].trip_at(codes[k]);
        ramps[k] = {expected - reach_mv, expected + reach_mv};
    }
    return dac_trips(corner, model.chain.common_mode, model.clock, codes, ramps, 4 * reach_mv, name,
                     true);
}

// symbol error estimate against the sampling phase, in UI from the chosen phase
void write_bathtub(const Corner& corner, const Model& model, const std::vector<Eye>& eyes,
                   const LatchTable& latch)
{
    std::ostringstream out;
    out << "phase_ui,error_estimate,noise_in_uv,jitter_fs\n";
    const std::size_t n = eyes.size();
    for (std::size_t step = 0; step < n; ++step) {
        const std::size_t phase = (model.choice.phase_index + step + n / 2) % n;
        out << number((double(step) - double(n / 2)) / double(n)) << ","
            << number(error_estimate(eyes, phase, latch, model.clock.slew, ui)) << ","
            << number(model.noise_in * 1e6) << "," << number(latch.assumptions().jitter * 1e15) << "\n";
    }
    write_file(path(corner, "bathtub.csv"), out.str());
}

Model run_model(const Corner& corner, const std::vector<int>& pattern)
{
    Model model;
    model.chain = characterise_chain(corner);
    model.clock = characterise_clock(corner, model.chain.common_mode);
    model.dac = characterise_dac(corner, model.chain.common_mode, model.clock);
    std::vector<Eye> eyes;
    model.choice = scan(model.chain, model.dac, model.clock.delay, pattern, eyes);
    model.noise_in = characterise_noise(corner, model.choice.boost);
    const LatchTable latch = characterise_latch(corner, model.chain.common_mode, model.noise_in);
    write_bathtub(corner, model, eyes, latch);
    model.latch_trip_mv = 1e3 * latch_trip_v(latch, model.clock.slew);
    // The curve between the probe codes bends by up to 5 mV (ss_hot), so each slicer's trip
    // point at its trained code becomes a probe of its own curve, and the logic trains again,
    // until every trained code has a probe (at most four rounds). A decision leans towards the
    // last one by about a mV, so a probe is the mean of the rising and falling trip points, as
    // random data meets it.
    const DacCurve probes{std::vector<int>(dac_probes.begin(), dac_probes.end()),
                          std::vector<double>(model.dac.trip_mv.begin(), model.dac.trip_mv.end())};
    model.curves = same_dac(probes);

    // Codes -1 and 0 send the offset current to different pins, and the trip point jumps
    // there by up to 5 mV (ss_hot), which no straight line through the probes shows. Each
    // bank's slicers, alike without mismatch, are probed at -1, 0 and 1 before training, and
    // every slicer of the bank takes all three probes.
    const Trips zero = trained_trips(corner, model, zero_codes, "dac_zero");
    for (std::size_t k = 0; k < 6; ++k)
        model.zero_trip_mv[k] = 0.5 * (zero.rising[k] + zero.falling[k]);
    for (std::size_t k = 0; k < 6; ++k)
        for (std::size_t j = 3 * (k / 3); j < 3 * (k / 3) + 3; ++j)
            model.curves[k] = model.curves[k].with_probe(zero_codes[j], model.zero_trip_mv[j]);

    model.training = train(corner, model, latch, model.curves);
    const auto probed = [&] {
        for (std::size_t k = 0; k < 6; ++k) {
            const auto& codes = model.curves[k].codes;
            if (std::find(codes.begin(), codes.end(), model.training.codes[k]) == codes.end())
                return false;
        }
        return true;
    };
    while (!probed() && model.probe_rounds < max_probe_rounds) {
        ++model.probe_rounds;
        const Trips near = trained_trips(corner, model, model.training.codes,
                                         "dac_near" + std::to_string(model.probe_rounds));
        for (std::size_t k = 0; k < 6; ++k)
            model.curves[k] = model.curves[k].with_probe(model.training.codes[k],
                                                         0.5 * (near.rising[k] + near.falling[k]));
        model.training = train(corner, model, latch, model.curves);
    }
    model.probes_converged = probed();

    // vertical margin at the trip points that the logic trained, and with every slicer at the
    // centre of its eye for comparison
    std::array<double, 6> centres{};
    for (std::size_t k = 0; k < 6; ++k)
        centres[k] = eyes[model.choice.phase_index].centre_mv[k % 3];
    model.margin_1e12_mv = margin_1e12_mv(eyes, model.choice.phase_index, latch, model.clock.slew,
                                          ui, model.training.trip_mv);
    model.margin_1e12_centred_mv =
        margin_1e12_mv(eyes, model.choice.phase_index, latch, model.clock.slew, ui, centres);
    std::cerr << "model: common mode " << model.chain.common_mode << " V, DAC full scale "
              << model.dac.full_scale_mv() << " mV, clock delay " << model.clock.delay * 1e12
              << " ps\n";
    return model;
}

// Two codes above each trained code, where the model's curve runs between its probes. The link
// model decides where its latch tables meet the input less the curve's trip point, so that sum
// is set against the transistors (R2).
void check_model_dac(const Corner& corner, const Model& model)
{
    std::array<int, 6> codes = model.training.codes;
    for (int& code : codes)
        code = code + 2 <= dac_full_scale ? code + 2 : code - 2;
    // Every trained code has a probe by now, and the curve between probes has stayed within
    // 1.1 mV of the check at every corner, so +-5 mV holds the trip point on the same 1 mV grid.
    const Trips trips = trained_trips(corner, model, codes, "dac_check", 5);
    double error = 0.0, memory = 0.0;
    for (std::size_t k = 0; k < 6; ++k) {
        const double mean = 0.5 * (trips.rising[k] + trips.falling[k]);
        const double expected = model.curves[k].trip_at(codes[k]) + model.latch_trip_mv;
        std::cout << figure("check_code" + std::to_string(k), codes[k]) << "\n"
                  << figure("check_trip" + std::to_string(k) + "_mv", mean) << "\n"
                  << figure("check_model_trip" + std::to_string(k) + "_mv", expected) << "\n";
        error = std::max(error, std::abs(mean - expected));
        memory = std::max(memory, 0.5 * std::abs(trips.rising[k] - trips.falling[k]));
    }
    std::cout << figure("latch_trip_mv", model.latch_trip_mv) << "\n"
              << figure("dac_model_error_mv", error) << "\n"
              << figure("decision_memory_mv", memory) << "\n";
}

// Single steps about code 0, where the sign side changes and the middle slicers train, from
// the probes at -1, 0 and 1 of each bank, each step within one bank
double zero_step_max_mv(const Model& model)
{
    double step = 0.0;
    for (std::size_t k : {1, 2, 4, 5})
        step = std::max(step, std::abs(model.zero_trip_mv[k] - model.zero_trip_mv[k - 1]));
    for (std::size_t k = 0; k < 6; ++k)
        std::cout << figure("zero_trip" + std::to_string(k) + "_mv", model.zero_trip_mv[k]) << "\n";
    return step;
}

void print_model(const Model& model)
{
    std::cout << figure("boost", model.choice.boost) << "\n"
              << figure("phase_ps", model.choice.clock_delay_s * 1e12) << "\n"
              << figure("phase_early_ui", model.choice.margins_ui.early) << "\n"
              << figure("phase_late_ui", model.choice.margins_ui.late) << "\n"
              << figure("model_eye_min_mv", model.choice.eye_min_mv) << "\n"
              << figure("dac_full_scale_mv", model.dac.full_scale_mv()) << "\n"
              << figure("dac_step_max_mv", model.dac.step_max_mv()) << "\n"
              << figure("clock_delay_ps", model.clock.delay * 1e12) << "\n"
              << figure("clock_slew_ps", model.clock.slew * 1e12) << "\n"
              << figure("input_noise_uv", model.noise_in * 1e6) << "\n"
              << figure("margin_1e12_mv", model.margin_1e12_mv) << "\n"
              << figure("margin_1e12_centred_mv", model.margin_1e12_centred_mv) << "\n"
              << figure("train_time_us", model.training.train_time_us) << "\n"
              << figure("train_status", model.training.status) << "\n"
              << figure("train_symbols", double(model.training.symbols)) << "\n"
              << figure("dac_probe_rounds", model.probe_rounds) << "\n"
              << figure("dac_probes_converged", model.probes_converged ? 1 : 0) << "\n";
    for (std::size_t k = 0; k < 6; ++k)
        std::cout << figure("target_code" + std::to_string(k), model.choice.codes[k]) << "\n"
                  << figure("code" + std::to_string(k), model.training.codes[k]) << "\n"
                  << figure("trip" + std::to_string(k) + "_mv", model.training.trip_mv[k]) << "\n";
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

// The bench clock's shift from the model's phase, in UI, for the sweep about the chosen
// phase. Sign-off runs it at 0.
double parse_phase_offset_ui(const std::string& text)
{
    char* end = nullptr;
    const double offset = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(offset) || std::abs(offset) > 0.5)
        throw std::runtime_error("phase offset '" + text + "' is not a number of UI within +-0.5");
    return offset;
}

void run_lane(const Corner& corner, const Model& model, const std::vector<int>& pattern,
              double offset_ui)
{
    const Choice& choice = model.choice;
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
    // the codes that the logic found on the model
    fields["CODES"] = code_sources(choice.boost, model.training.codes);
    fields["LOADS"] = lane_loads();
    fields["TSTEP"] = "1p";
    fields["TSTOP"] = number(lane_stop);
    fields["WORDS"] = words;
    const ProbedNetlist probed =
        probe_supplies(read_file(corner.root + "/spice/rx_lane.sp"), "rx_lane");
    write_file(path(corner, "rx_lane_probed.sp"), probed.text);
    fields["LANE"] = path(corner, "rx_lane_probed.sp");
    std::string block_currents;
    for (const auto& cell : probed.cells)
        block_currents += " i(v.xlane.vm_" + cell + ")";
    fields["BLOCKS"] = block_currents;

    // The lane runs at a 2 ps maximum step at every corner, for about half the CPU of 1 ps at
    // ff_cold. Should it stop with a time step too small, it runs again at the DAC decks' step.
    const std::string deck = path(corner, "lane.sp");
    const std::vector<std::string> outputs{
        path(corner, "analog.txt"), path(corner, "demux_a.txt"), path(corner, "demux_b.txt"),
        path(corner, "words.txt"),  path(corner, "clock_in.txt"), path(corner, "blocks.txt"),
        path(corner, "slaves.txt")};
    std::string lane_step = "2p";
    const auto run_deck = [&] {
        fields["TMAX"] = lane_step;
        write_file(deck, fill_template(read_file(corner.root + "/bench/lane.sp"), fields));
        run_ngspice(deck, path(corner, "lane.log"), outputs);
    };
    try {
        run_deck();
    } catch (const std::runtime_error& error) {
        if (read_file(path(corner, "lane.log")).find("too small") == std::string::npos ||
            max_step(corner) == lane_step)
            throw;
        std::cerr << "lane: " << error.what() << "; again at " << max_step(corner) << "\n";
        lane_step = max_step(corner);
        run_deck();
    }

    const auto analog = read_wrdata(path(corner, "analog.txt"), 6);
    const Wave& input = analog[0];
    if (input.t.empty() || input.t.back() < lane_stop - 2e-12)
        throw std::runtime_error("lane: the transient stopped at " +
                                 number(input.t.empty() ? 0.0 : input.t.back()) + " s");

    // slicer input at each bank's switch-clock edge, both banks in time order
    std::vector<std::pair<double, std::size_t>> edges;
    for (std::size_t bank = 0; bank < 2; ++bank)
        for (double edge : crossings(analog[1 + bank], 0.5 * corner.vdd, Edge::rising))
            if (edge >= compare_start && edge <= lane_stop - ui)
                edges.emplace_back(edge, bank);
    std::sort(edges.begin(), edges.end());
    std::vector<double> times;
    for (const auto& edge : edges)
        times.push_back(edge.first);
    const auto volts = values_at(input, times);
    const auto levels = align_levels(volts, pattern);
    const Eye eye = eye_from_samples(levels, volts);

    // each bank's eyes at its own edges
    std::array<Eye, 2> bank_eyes;
    for (std::size_t bank = 0; bank < 2; ++bank) {
        std::vector<int> bank_levels;
        std::vector<double> bank_volts;
        for (std::size_t i = 0; i < edges.size(); ++i)
            if (edges[i].second == bank) {
                bank_levels.push_back(levels[i]);
                bank_volts.push_back(volts[i]);
            }
        bank_eyes[bank] = eye_from_samples(bank_levels, bank_volts);
    }
    // a shift of a whole UI samples the neighbours, so the scan always closes
    const int steps = 32;
    const double width_ui = eye_width_ui(eye_scan_mv(input, times, levels, ui / 32, steps), steps);

    write_eye_traces(path(corner, "eye_traces.csv"), input, times, levels);

    // supply power into the board side of the package
    Wave current = analog[3];
    for (double& i : current.v)
        i = -i;
    Wave supply{current.t, std::vector<double>(current.t.size(), corner.vdd)};
    const double supply_energy = energy_pj_bit(current, supply, compare_start, lane_stop);

    // Clock power into the die's pins, from the drop across the bench clock's 50 ohm per
    // side. Almost all of it heats the on-die termination. What the clock source burns in
    // its own 50 ohm is left out.
    const auto clock_in = read_wrdata(path(corner, "clock_in.txt"), 4);
    double clock_energy = 0.0;
    for (std::size_t pin = 0; pin < 2; ++pin) {
        const Wave& at_pin = clock_in[pin];
        Wave pin_current = difference(clock_in[2 + pin], at_pin);
        for (double& i : pin_current.v)
            i /= 50.0;
        clock_energy += energy_pj_bit(pin_current, at_pin, compare_start, lane_stop);
    }
    const double energy = supply_energy + clock_energy;

    // each block's share, from the current in its supply pin and the die supply
    const auto block_waves = read_wrdata(path(corner, "blocks.txt"), probed.cells.size());
    std::vector<double> block_energy;
    for (const Wave& block : block_waves)
        block_energy.push_back(energy_pj_bit(block, analog[4], compare_start, lane_stop));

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
    const auto [bank_a, bank_b] = bank_bits(word_waves, demux_a[0], demux_b[0], 0.5 * corner.vdd,
                                            {compare_start, lane_stop, word_period});
    const Comparison comparison = compare_pattern(bank_a, bank_b, pattern);

    // The trip points that the logic trained, each the mean of a rising and a falling ramp's
    // decisions at exactly the trained code in the model bench's DAC decks, once the probes
    // have converged. A figure that cannot be measured is left unprinted, so its row fails.
    try {
        double worst = 0.0;
        for (std::size_t bank = 0; bank < 2; ++bank) {
            const std::array<double, 3> trips{model.training.trip_mv[3 * bank],
                                              model.training.trip_mv[3 * bank + 1],
                                              model.training.trip_mv[3 * bank + 2]};
            const auto offcentre = threshold_offcentre_pct(bank_eyes[bank], trips);
            for (std::size_t p = 0; p < 3; ++p) {
                std::cout << figure("threshold_offcentre" + std::to_string(3 * bank + p) + "_pct",
                                    offcentre[p]) << "\n"
                          << figure("eye_centre" + std::to_string(3 * bank + p) + "_mv",
                                    bank_eyes[bank].centre_mv[p]) << "\n";
                worst = std::max(worst, std::abs(offcentre[p]));
            }
        }
        std::cout << figure("threshold_offcentre_pct", worst) << "\n";
    } catch (const std::exception& error) {
        std::cerr << "lane: no threshold_offcentre_pct: " << error.what() << "\n";
    }

    // slave outputs against the die's vdd once the clock start has settled
    const auto slaves = read_wrdata(path(corner, "slaves.txt"), 13);
    const std::vector<Wave> slave_outputs(slaves.begin(), slaves.begin() + 12);
    try {
        std::cout << figure("slave_peak_mv",
                            peak_above_mv(slave_outputs, slaves[12], compare_start, lane_stop))
                  << "\n";
    } catch (const std::exception& error) {
        std::cerr << "lane: no slave_peak_mv: " << error.what() << "\n";
    }

    const double agree = 100.0 * std::abs(choice.eye_min_mv - eye.min_mv) / std::abs(eye.min_mv);
    std::cout << figure("phase_offset_ui", offset_ui) << "\n"
              << figure("lane_max_step_ps", std::stod(lane_step)) << "\n"
              << figure("symbol_errors", double(comparison.symbol_errors)) << "\n"
              << figure("symbols_compared", double(comparison.symbols_compared)) << "\n"
              << figure("eye_min_mv", eye.min_mv) << "\n"
              << figure("eye_lower_mv", eye.height_mv[0]) << "\n"
              << figure("eye_middle_mv", eye.height_mv[1]) << "\n"
              << figure("eye_upper_mv", eye.height_mv[2]) << "\n"
              << figure("eye_width_ui", width_ui) << "\n"
              << figure("level_spacing_ratio", level_spacing_ratio(eye)) << "\n"
              << figure("energy_pj_bit", energy) << "\n"
              << figure("clock_input_pj_bit", clock_energy) << "\n"
              << figure("supply_ripple_mv", 1e3 * (supply_high - supply_low)) << "\n"
              << figure("eye_agree_pct", agree) << "\n"
              << figure("demux_margin_ps", timing.margin_ps) << "\n"
              << figure("demux_setup_ps", timing.setup_ps) << "\n"
              << figure("demux_hold_ps", timing.hold_ps) << "\n"
              << figure("clk2g_setup_ps", logic_timing.setup_ps) << "\n"
              << figure("clk2g_hold_ps", logic_timing.hold_ps) << "\n";
    for (std::size_t k = 0; k < probed.cells.size(); ++k)
        std::cout << figure("energy_" + probed.cells[k] + "_pj_bit", block_energy[k]) << "\n";
}

// Ripple bench: the lane's pattern through the CTLE into both banks, the eye at bank A's
// switch-clock edges with and without ripple on the die rail

constexpr double ripple_mvpp_target = 23.0;
constexpr double pi = 3.14159265358979323846;

struct RippleCase {
    std::string tag;
    double freq_hz = 0.0;
    double phase_deg = 0.0;  // of the die ripple at bank A's first sampling edge, or at the
                             // window's start where at_window is set
    double ramp_s = 0.0;
    Window window;
    bool at_window = false;
};

// Every window opens after its ramp and after the pattern has filled the channel. At 0.2 GHz
// the window is half a period, from a trough of the die ripple to a crest and from a crest to
// a trough, and at 1 GHz one and a half periods at four phases, so the swing meets the symbols
// both ways. Ripple from other circuits is not locked to the data, so each frequency's eye
// takes each pair's bounds over all of its runs.
std::vector<RippleCase> ripple_cases()
{
    const double ramp = 0.5e-9;
    const Window window{0.75e-9, 2.25e-9};
    const Window slow{window.start, window.start + 2.5e-9};
    std::vector<RippleCase> cases;
    cases.push_back({"0p2ghz_trough", 0.2e9, -90.0, ramp, slow, true});
    cases.push_back({"0p2ghz_crest", 0.2e9, 90.0, ramp, slow, true});
    char tag[32];
    for (int phase = 0; phase < 360; phase += 90) {
        std::snprintf(tag, sizeof tag, "1ghz_p%03d", phase);
        cases.push_back({tag, 1e9, double(phase), ramp, window, false});
    }
    for (int phase = 0; phase < 360; phase += 45) {
        std::snprintf(tag, sizeof tag, "4ghz_p%03d", phase);
        cases.push_back({tag, 4e9, double(phase), ramp, window, false});
    }
    return cases;
}

// demultiplexer pins on the converter outputs and the phases, and the logic's clock pin
std::string ripple_loads()
{
    std::ostringstream out;
    // four capture flops' data gates on each converter output
    for (int k = 0; k < 6; ++k)
        out << "Nldd" << k << "p vdd d" << k << " vdd vdd pmos_slvt l=20n nfin=16\n"
            << "Nldd" << k << "n vss d" << k << " vss vss nmos_lvt l=20n nfin=4\n";
    // ph0 clocks five flops of each of three demultiplexers, ph1 to ph3 one each
    for (const char* bank : {"a", "b"})
        for (int phase = 0; phase < 4; ++phase) {
            const int flops = phase == 0 ? 15 : 3;
            const std::string net = std::string("ph") + bank + std::to_string(phase);
            out << "Nld" << net << "p vdd " << net << " vdd vdd pmos_slvt l=20n nfin=" << 5 * flops
                << "\nNld" << net << "n vss " << net << " vss vss nmos_lvt l=20n nfin=" << 3 * flops
                << "\n";
        }
    out << "Nldclkn ldclk clk2g vss vss nmos_rvt l=20n nfin=3\n"
        << "Nldclkp ldclk clk2g vdd vdd pmos_rvt l=20n nfin=3\n";
    return out.str();
}

// The retimer's other circuits on the die rail, as the current that holds a replica of the
// package and on-die decoupling at the wanted ripple. Drawn between the die rails, it gives the
// same ripple with no start-up ringing of the package resonance, apart from what the slice's own
// load adds. The current is copied through a 1 mohm sense resistor by a VCCS, because an F
// source on a voltage source's current stopped KLU with a time step too small at 0.96 ns.
std::string aggressor(const Ripple& ripple)
{
    return "xpkgr 0 rvdd rvss tb_package\n"
           "xdecr rvdd rvss tb_die_decap\n"
           "bhold rvdd rsense v = " + ripple_expression(ripple) + "\n"
           "rsense rsense rvss 1m\n"
           "gagg vdd vss rsense rvss 1000\n";
}

struct RippleRun {
    Wave input;
    Wave die;
    std::vector<double> edges;  // bank A's switch-clock edges at the slicer pins
};

RippleRun run_ripple_deck(const Corner& corner, std::map<std::string, std::string> fields,
                          const std::string& name, const std::string& aggressor, double stop)
{
    fields["AGGRESSOR"] = aggressor;
    fields["NAME"] = name;
    fields["TSTOP"] = number(stop);
    const std::string deck = path(corner, name + ".sp");
    write_file(deck, fill_template(read_file(corner.root + "/bench/ripple.sp"), fields));
    run_ngspice(deck, path(corner, name + ".log"), {path(corner, name + ".txt")});

    const auto waves = read_wrdata(path(corner, name + ".txt"), 3);
    RippleRun run{waves[0], waves[2], {}};
    if (run.input.t.empty() || run.input.t.back() < stop - 2e-12)
        throw std::runtime_error(name + ": the transient stopped at " +
                                 number(run.input.t.empty() ? 0.0 : run.input.t.back()) + " s");

    // cka against the midpoint of the die rails, which move with the ripple
    Wave clock = waves[1];
    for (std::size_t i = 0; i < clock.v.size(); ++i)
        clock.v[i] -= 0.5 * value_at(run.die, clock.t[i]);
    run.edges = crossings(clock, 0.0, Edge::rising);
    return run;
}

void run_ripple(const Corner& corner, const std::vector<int>& pattern)
{
    // boost, phase and codes as the lane takes them, the codes from the DAC curve
    Model model;
    model.chain = characterise_chain(corner);
    model.clock = characterise_clock(corner, model.chain.common_mode);
    model.dac = characterise_dac(corner, model.chain.common_mode, model.clock);
    std::vector<Eye> eyes;
    model.choice = scan(model.chain, model.dac, model.clock.delay, pattern, eyes);
    const Choice& choice = model.choice;

    const auto cases = ripple_cases();
    double stop = 0.0, earliest = 1.0;
    for (const auto& ripple : cases) {
        stop = std::max(stop, ripple.window.stop);
        earliest = std::min(earliest, ripple.window.start);
    }
    const double tail = 20e-12;

    TxSpec tx;
    tx.repeat = int(std::ceil(stop / (ui * double(pattern.size())))) + 1;
    write_tx_pwl(pattern, tx, path(corner, "txp.sp"), path(corner, "txn.sp"));

    auto fields = common_fields(corner);
    fields["PWLP"] = path(corner, "txp.sp");
    fields["PWLN"] = path(corner, "txn.sp");
    const double clock_start = choice.clock_delay_s + clock_period;
    fields["CLKDELAY"] = number(clock_start);
    fields["TRST"] = number(reset_release);
    fields["TRSTE"] = number(reset_release + 20e-12);
    fields["CODES"] = code_sources(choice.boost, choice.codes);
    fields["LOADS"] = ripple_loads();
    fields["TSTEP"] = "1p";
    fields["TMAX"] = max_step(corner);
    const double first_edge = clock_start + model.clock.delay;

    // baseline, its levels aligned over every edge from the earliest window on
    const RippleRun base = run_ripple_deck(corner, fields, "ripple_base", "* none\n", stop + tail);
    const auto aligned = edges_in(base.edges, {earliest, stop});
    std::vector<double> aligned_times;
    for (std::size_t i : aligned)
        aligned_times.push_back(base.edges[i]);
    const auto aligned_levels = align_window(values_at(base.input, aligned_times), pattern, 2, 20);
    std::vector<int> base_levels(base.edges.size(), 0);
    for (std::size_t k = 0; k < aligned.size(); ++k)
        base_levels[aligned[k]] = aligned_levels[k];

    // each frequency's samples over all of its runs, against the same symbols without ripple
    struct Bounds {
        std::vector<int> levels, base_levels;
        std::vector<double> volts, base_volts;
    };
    std::map<double, Bounds> by_freq;

    std::vector<double> shrinks, ripples, residuals, base_eyes, phases;
    std::cerr << "ripple: case, base eye mV, ripple eye mV, shrink %, die ripple mVpp, settle %\n";
    for (const auto& ripple : cases) {
        const auto in_window = edges_in(base.edges, ripple.window);
        std::vector<double> times;
        std::vector<int> levels;
        for (std::size_t i : in_window) {
            times.push_back(base.edges[i]);
            levels.push_back(base_levels[i]);
        }
        const Eye base_eye = eye_from_samples(levels, values_at(base.input, times));

        Ripple wave;
        wave.amplitude_v = 0.5e-3 * ripple_mvpp_target;
        wave.freq_hz = ripple.freq_hz;
        wave.t_ref = first_edge;
        wave.ramp_s = ripple.ramp_s;
        wave.phase_rad = ripple.phase_deg * pi / 180.0;
        if (ripple.at_window)
            wave.phase_rad += -2 * pi * ripple.freq_hz * (ripple.window.start - first_edge);
        phases.push_back(std::fmod(std::fmod(wave.phase_rad * 180.0 / pi, 360.0) + 360.0, 360.0));
        const RippleRun run = run_ripple_deck(corner, fields, "ripple_" + ripple.tag, aggressor(wave),
                                              ripple.window.stop + tail);

        // the same symbols as the baseline, at this run's own edges
        const auto matched = match_edges(times, run.edges, 0.25 * clock_period);
        std::vector<double> run_times;
        for (std::size_t i : matched)
            run_times.push_back(run.edges[i]);
        const auto volts = values_at(run.input, run_times);
        const Eye eye = eye_from_samples(levels, volts);
        Bounds& bounds = by_freq[ripple.freq_hz];
        bounds.levels.insert(bounds.levels.end(), levels.begin(), levels.end());
        bounds.volts.insert(bounds.volts.end(), volts.begin(), volts.end());
        // every run of one frequency has the same window, so the baseline's samples go in once
        if (bounds.base_levels.empty()) {
            const auto base_volts = values_at(base.input, times);
            bounds.base_levels.insert(bounds.base_levels.end(), levels.begin(), levels.end());
            bounds.base_volts.insert(bounds.base_volts.end(), base_volts.begin(), base_volts.end());
        }

        shrinks.push_back(shrink_pct(base_eye.min_mv, eye.min_mv));
        base_eyes.push_back(base_eye.min_mv);
        ripples.push_back(ripple_mvpp(run.die, base.die, ripple.window));
        residuals.push_back(settle_residual_pct(run.die, base.die, ripple.window, ripple.freq_hz));
        std::cerr << "ripple: " << ripple.tag << " " << base_eye.min_mv << " " << eye.min_mv << " "
                  << shrinks.back() << " " << ripples.back() << " " << residuals.back() << " ("
                  << times.size() << " samples)\n";
        std::cout << figure("shrink_" + ripple.tag + "_pct", shrinks.back()) << "\n"
                  << figure("ripple_" + ripple.tag + "_mvpp", ripples.back()) << "\n"
                  << figure("eye_" + ripple.tag + "_mv", base_eye.min_mv) << "\n"
                  << figure("samples_" + ripple.tag, double(times.size())) << "\n";
    }

    // the shrink of each frequency's eye over all of its phases
    double worst_shrink = -1e9, worst_freq = 0.0, worst_base = 0.0;
    for (const auto& [freq, bounds] : by_freq) {
        const Eye base_eye = eye_from_samples(bounds.base_levels, bounds.base_volts);
        const Eye eye = eye_from_samples(bounds.levels, bounds.volts);
        const double shrink = shrink_pct(base_eye.min_mv, eye.min_mv);
        char tag[32];
        std::snprintf(tag, sizeof tag, "%gghz", freq * 1e-9);
        std::string name = tag;
        std::replace(name.begin(), name.end(), '.', 'p');
        std::cout << figure("shrink_" + name + "_all_pct", shrink) << "\n";
        if (shrink > worst_shrink) {
            worst_shrink = shrink;
            worst_freq = freq;
            worst_base = base_eye.min_mv;
        }
    }

    const std::size_t worst = worst_index(shrinks);
    std::cout << figure("boost", choice.boost) << "\n"
              << figure("phase_ps", choice.clock_delay_s * 1e12) << "\n";
    for (std::size_t k = 0; k < 6; ++k)
        std::cout << figure("code" + std::to_string(k), choice.codes[k]) << "\n";
    std::cout << figure("eye_shrink_pct", worst_shrink) << "\n"
              << figure("worst_freq_ghz", worst_freq * 1e-9) << "\n"
              << figure("eye_mv", worst_base) << "\n"
              << figure("worst_run_shrink_pct", shrinks[worst]) << "\n"
              << figure("worst_run_freq_ghz", cases[worst].freq_hz * 1e-9) << "\n"
              << figure("worst_run_phase_deg", phases[worst]) << "\n"
              << figure("ripple_mvpp", *std::min_element(ripples.begin(), ripples.end())) << "\n"
              << figure("settle_pct", *std::max_element(residuals.begin(), residuals.end()))
              << "\n";
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        const std::string mode = argc >= 2 ? argv[1] : "";
        const bool shifted = mode == "lane" && argc == 4 && std::string(argv[2]) == "--phase-offset-ui";
        if ((mode != "model" && mode != "lane" && mode != "ripple") || (argc != 2 && !shifted))
            throw std::runtime_error("usage: jelvar_bench model|lane|ripple, or jelvar_bench lane "
                                     "--phase-offset-ui UI");
        const double offset_ui = shifted ? parse_phase_offset_ui(argv[3]) : 0.0;
        // no mismatch here, so rx_idac's parallel units are folded to save CPU
        const Corner corner = with_merged_units(corner_from_env());
        const auto pattern = prbs7_pam4();
        if (mode == "ripple") {
            run_ripple(corner, pattern);
            std::cout << figure("cpu_s", cpu_seconds()) << std::endl;
            return 0;
        }
        const Model model = run_model(corner, pattern);
        print_model(model);
        if (mode == "model") {
            check_model_dac(corner, model);
            const double zero_step = zero_step_max_mv(model);
            std::cout << figure("dac_zero_step_mv", zero_step) << "\n"
                      << figure("dac_step_mv", std::max(zero_step, model.dac.step_max_mv())) << "\n";
        }
        if (mode == "lane")
            run_lane(corner, model, pattern, offset_ui);
        std::cout << figure("cpu_s", cpu_seconds()) << std::endl;
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "jelvar_bench: " << error.what() << "\n";
        return 1;
    }
}
