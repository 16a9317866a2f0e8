// Logic bench: rx_logic trained on the link with a closed-form latch, and the Icarus reset test
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <filesystem>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "jelvar/bench.hpp"
#include "jelvar/linksim.hpp"
#include "jelvar/phase.hpp"
#include "jelvar/prbs.hpp"
#include "logic_link.hpp"

using namespace jelvar;

namespace {

// train_status of doc/logic.rst
constexpr int passed = 1;
constexpr int cal_timeout = 2;
constexpr int sync_timeout = 3;
constexpr int saturated_base = 10;

// about the model bench's DAC full scale at tt (358.7 mV on commit 8f6a4a4)
constexpr double nominal_full_scale_mv = 360.0;
constexpr double noise_in = 1e-3;
constexpr double unresolved_peak = 1e-3;
// front-end noise against 37 mV from the smallest eye's centre to its edges
constexpr double noisy_line_v = 20e-3;
// middle threshold after training, from the middle of the -1 and +1 levels
constexpr double middle_residual_mv = 10.0;

const LinkTiming tx_timing{62.5e-12, 15e-12 / 0.8, 32};

// within the 25 mV sigma of offset before calibration
const std::array<double, 6> spread_mv{12.0, -18.0, 25.0, -9.0, 15.0, -22.0};

struct Reference {
    TrainingSetup setup;
    std::array<double, 4> mean_mv{};       // level means at the sampling phase
    std::array<double, 3> threshold_mv{};  // halfway between adjacent level means
};

Reference reference()
{
    Reference ref;
    const FrequencyResponse response = reference_chain();
    const Compression compression = linear_compression(1.0);
    const auto eyes = link_eye(response, compression, prbs7_pam4(), ref.setup.link.volts_per_level,
                               tx_timing);
    const EyeRegion pick = pick_phase(eye_min_mv(eyes));
    const auto& means = eyes[pick.index].mean_mv;
    ref.mean_mv = means;
    for (int k = 0; k < 3; ++k)
        ref.threshold_mv[k] = 0.5 * (means[k] + means[k + 1]);

    ref.setup.response = {response};
    ref.setup.compression = {compression};
    ref.setup.link.phase_index = pick.index;
    ref.setup.link.timing = tx_timing;
    ref.setup.link.dac = same_dac(DacCurve::linear(nominal_full_scale_mv));
    std::cerr << "logic bench: phase " << pick.index << "/32, eye " << eyes[pick.index].min_mv
              << " mV, thresholds " << ref.threshold_mv[0] << " " << ref.threshold_mv[1] << " "
              << ref.threshold_mv[2] << " mV\n";
    return ref;
}

struct Case {
    std::string name;
    TrainingSetup setup;
    std::function<std::string(const TrainingResult&)> miss;  // empty when the case passes
};

std::string status_text(const TrainingResult& result)
{
    std::ostringstream text;
    text << "status " << result.status << (result.done ? "" : " (no train_done)") << ", "
         << result.train_time_us << " us";
    return text.str();
}

std::string need_pass(const TrainingResult& result)
{
    return result.done && result.status == passed ? "" : "not trained";
}

// Largest trip point that slicer s must reach less its offset: the outer slicers track the
// outer level and the inner level on their side, the middle ones the two inner levels.
double reach_mv(const Reference& ref, const TrainingSetup& setup, int s)
{
    static const std::array<std::array<int, 2>, 3> tracked{{{0, 1}, {1, 2}, {2, 3}}};
    double reach = 0.0;
    for (int level : tracked[s % 3])
        reach = std::max(reach, std::fabs(ref.mean_mv[level] - setup.link.offset_mv[s]));
    return reach;
}

std::vector<Case> cases(const Reference& ref)
{
    std::vector<Case> list;
    std::uint64_t seed = 1;
    const auto add = [&](const std::string& name, TrainingSetup setup,
                         std::function<std::string(const TrainingResult&)> miss) {
        setup.link.seed = seed++;
        list.push_back({name, setup, miss});
    };

    // DAC scale
    for (double scale : {0.7, 1.4}) {
        TrainingSetup setup = ref.setup;
        setup.link.dac = same_dac(DacCurve::linear(scale * nominal_full_scale_mv));
        setup.link.offset_mv = spread_mv;
        add("dac_scale_" + std::to_string(scale).substr(0, 3), setup, need_pass);
    }

    // calibration that can't succeed
    {
        TrainingSetup setup = ref.setup;
        setup.link.offset_mv = spread_mv;
        setup.link.offset_mv[4] = 1.5 * nominal_full_scale_mv;
        add("offset_beyond_full_scale", setup, [](const TrainingResult& result) -> std::string {
            if (!result.done)
                return "no status within the cap";
            if (result.status != cal_timeout && result.status != saturated_base + 4)
                return "neither a calibration time-out nor a saturated code naming slicer 4";
            return "";
        });
    }

    // data from reset, middle offset
    {
        TrainingSetup setup = ref.setup;
        setup.link.ignore_idle = true;
        setup.link.offset_mv = {0.0, 28.0, 0.0, 0.0, 0.0, 0.0};
        const double middle = ref.threshold_mv[1];
        add("data_from_reset_middle_28mv", setup, [middle](const TrainingResult& result) -> std::string {
            if (!(result.done && result.status == passed))
                return "not trained";
            for (int s : {1, 4})
                if (std::fabs(result.trip_mv[s] - middle) > middle_residual_mv)
                    return "middle slicer " + std::to_string(s) + " trips at " +
                           std::to_string(result.trip_mv[s]) + " mV";
            return "";
        });
    }

    // four sigma of offset, both signs, with the outer thresholds
    for (double sign : {1.0, -1.0}) {
        TrainingSetup setup = ref.setup;
        for (int s = 0; s < 6; ++s)
            setup.link.offset_mv[s] = sign * (s % 2 == 0 ? 100.0 : -100.0);
        add(std::string("offsets_4sigma_") + (sign > 0 ? "plus" : "minus"), setup,
            [&ref, setup](const TrainingResult& result) -> std::string {
                if (result.done && result.status == passed)
                    return "";
                const int s = result.status - saturated_base;
                if (!result.done || s < 0 || s > 5)
                    return "neither trained nor a saturated code";
                if (std::abs(result.codes[s]) != dac_full_scale_code)
                    return "slicer " + std::to_string(s) + " named, but its code is not at full scale";
                if (reach_mv(ref, setup, s) <= nominal_full_scale_mv)
                    return "slicer " + std::to_string(s) + " named, but it is within full scale";
                return "";
            });
    }

    // no data on the line
    {
        TrainingSetup setup = ref.setup;
        setup.link.source = Source::none;
        add("no_data", setup, [](const TrainingResult& result) -> std::string {
            return result.done && result.status == sync_timeout ? "" : "no checker time-out status";
        });
    }

    // symbol errors on the line, which the check must not pass
    {
        TrainingSetup setup = ref.setup;
        setup.link.offset_mv = spread_mv;
        setup.link.front_noise = noisy_line_v;
        add("noisy_line", setup, [](const TrainingResult& result) -> std::string {
            if (!result.done)
                return "no status within the cap";
            return result.status == passed ? "passed with symbol errors on the line" : "";
        });
    }

    // every bank order and word phase
    for (BankOrder order : {BankOrder::a_first, BankOrder::b_first})
        for (int phase = 0; phase < 4; ++phase) {
            TrainingSetup setup = ref.setup;
            setup.link.offset_mv = spread_mv;
            setup.link.packing = {order, phase};
            add(std::string("alignment_") + (order == BankOrder::a_first ? "a" : "b") +
                    std::to_string(phase),
                setup, need_pass);
        }
    return list;
}

// Runs the logic's Icarus reset test; -1 when it gives no count. The test exits non-zero on
// unknowns too, so a count it printed is kept, and only a failure with none printed is -1.
int reset_unknowns()
{
    FILE* pipe = popen("make -s reset-test 2>&1", "r");
    if (!pipe)
        return -1;
    int count = -1;
    char line[512];
    while (std::fgets(line, sizeof line, pipe)) {
        std::cerr << "reset-test: " << line;
        int value = 0;
        if (std::sscanf(line, " reset_unknowns = %d", &value) == 1)
            count = value;
    }
    const int status = pclose(pipe);
    return status == 0 || count > 0 ? count : -1;
}

}  // namespace

int main()
{
    try {
        const Reference ref = reference();
        const LatchTable latch = closed_form_latch(noise_in, unresolved_peak);
        const char* signoff_dir = std::getenv("SIGNOFF_DIR");
        const std::string out_dir = signoff_dir ? signoff_dir : "build/logic_bench";
        std::filesystem::create_directories(out_dir);
        int failures = 0, count = 0;
        for (const Case& item : cases(ref)) {
            ++count;
            std::string miss;
            TrainingResult result;
            try {
                bool valid = false;
                result = train_logic(item.setup, latch, &valid);
                miss = item.miss(result);

                // rx_valid follows a passed training only
                const bool trained = result.done && result.status == passed;
                if (miss.empty() && valid != trained)
                    miss = trained ? "rx_valid low after a passed training"
                                   : "rx_valid high after a failed training";
            } catch (const std::exception& error) {
                miss = error.what();
            }
            if (!result.trace.empty())
                write_trace_csv(out_dir + "/trace_" + item.name + ".csv", result.trace);
            failures += !miss.empty();
            std::cerr << "case " << item.name << ": " << (miss.empty() ? "pass" : "MISS, " + miss)
                      << "; " << status_text(result) << ", codes";
            for (int code : result.codes)
                std::cerr << " " << code;
            std::cerr << ", trips (mV)";
            for (double trip : result.trip_mv)
                std::cerr << " " << std::lround(trip);
            std::cerr << ", " << result.symbols << " symbols\n";
        }

        // the offset calibration alone, as the offset bench runs it: every slicer ends within
        // a DAC step and the latch's noise of zero
        {
            ++count;
            std::string miss;
            try {
                LinkConfig config = ref.setup.link;
                config.response = ref.setup.response[0];
                config.compression = ref.setup.compression[0];
                config.offset_mv = spread_mv;
                config.seed = 99;
                const OffsetCalibration calibration = calibrate_offsets(config, latch);
                const double step_mv = nominal_full_scale_mv / dac_full_scale_code;
                std::cerr << "case calibration_alone: " << calibration.time_us << " us, residuals (mV)";
                for (std::size_t s = 0; s < 6; ++s) {
                    const double residual =
                        config.offset_mv[s] + config.dac[s].trip_at(calibration.codes[s]);
                    std::cerr << " " << residual;
                    if (std::fabs(residual) > step_mv + 3 * 1e3 * noise_in)
                        miss = "slicer " + std::to_string(s) + " ends " + std::to_string(residual) +
                               " mV from zero";
                }
                if (!calibration.calibrated)
                    miss = "the calibration did not end with training running";
            } catch (const std::exception& error) {
                miss = error.what();
            }
            failures += !miss.empty();
            std::cerr << (miss.empty() ? "; pass\n" : "; MISS, " + miss + "\n");
        }

        const int unknowns = reset_unknowns();
        std::cout << figure("failures", failures + (unknowns < 0 ? 1 : 0)) << "\n"
                  << figure("cases", count) << "\n";
        if (unknowns >= 0)
            std::cout << figure("reset_unknowns", unknowns) << "\n";
        std::cout << figure("cpu_s", cpu_seconds()) << "\n";
        if (unknowns < 0) {
            std::cerr << "logic bench: the reset test gave no reset_unknowns count\n";
            return 1;
        }
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "logic bench: " << error.what() << "\n";
        return 1;
    }
}
