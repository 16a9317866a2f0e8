#include "jelvar/pwl.hpp"

#include <cstdio>
#include <fstream>
#include <stdexcept>
#include <string>

namespace jelvar {

namespace {

[[noreturn]] void fail(int line, const std::string& what) {
    throw std::runtime_error(std::string(__FILE__) + ":" + std::to_string(line) + ": " + what);
}

// the ramp is linear, so 10-90 % is 0.8 of it
constexpr double ramp_per_rise = 1.0 / 0.8;

}  // namespace

std::vector<PwlPoint> tx_wave(const std::vector<int>& levels, const TxSpec& spec) {
    if (levels.empty()) fail(__LINE__, "empty pattern");
    if (!(spec.start >= 0.0)) fail(__LINE__, "negative start time " + std::to_string(spec.start));
    if (!(spec.ui > 0.0) || !(spec.rise > 0.0)) fail(__LINE__, "ui and rise must be positive");
    if (!(spec.outer > 0.0)) fail(__LINE__, "outer level must be positive, got " + std::to_string(spec.outer));
    if (spec.repeat < 1) fail(__LINE__, "repeat count must be at least 1, got " + std::to_string(spec.repeat));
    const double ramp = spec.rise * ramp_per_rise;
    if (ramp >= spec.ui) fail(__LINE__, "a " + std::to_string(ramp * 1e12) + " ps ramp does not fit in one UI");
    for (std::size_t k = 0; k < levels.size(); ++k) {
        const int level = levels[k];
        if (level != -3 && level != -1 && level != 1 && level != 3)
            fail(__LINE__, "symbol " + std::to_string(k) + " has level " + std::to_string(level) + ", not -3, -1, 1 or 3");
    }

    std::vector<PwlPoint> wave;
    if (spec.start > 0.0) wave.push_back({0.0, 0.0});
    double previous = 0.0;
    const std::size_t count = levels.size() * static_cast<std::size_t>(spec.repeat);
    for (std::size_t k = 0; k < count; ++k) {
        const double edge = spec.start + static_cast<double>(k) * spec.ui;
        const double volts = spec.outer * levels[k % levels.size()] / 3.0;
        wave.push_back({edge, previous});
        wave.push_back({edge + ramp, volts});
        previous = volts;
    }
    wave.push_back({spec.start + static_cast<double>(count) * spec.ui, previous});
    return wave;
}

double pwl_value(const std::vector<PwlPoint>& wave, double time) {
    if (wave.empty()) fail(__LINE__, "empty wave");
    if (time <= wave.front().time) return wave.front().volts;
    if (time >= wave.back().time) return wave.back().volts;

    // bisection for the segment holding time
    std::size_t low = 0, high = wave.size() - 1;
    while (high - low > 1) {
        const std::size_t middle = (low + high) / 2;
        (wave[middle].time <= time ? low : high) = middle;
    }
    const PwlPoint& a = wave[low];
    const PwlPoint& b = wave[high];
    return a.volts + (b.volts - a.volts) * (time - a.time) / (b.time - a.time);
}

void write_pwl_source(const std::string& path, const std::string& name, const std::string& node,
                      const std::string& ref, const std::vector<PwlPoint>& wave) {
    if (wave.empty()) fail(__LINE__, "empty wave for " + path);
    std::ofstream out(path);
    if (!out) fail(__LINE__, "cannot write " + path);

    out << "* " << name << ", transmitter PWL written by jelvar::write_pwl_source\n";
    out << name << " " << node << " " << ref << " PWL(\n";
    char text[64];
    for (const PwlPoint& point : wave) {
        std::snprintf(text, sizeof text, "+ %.4fp %.6f\n", point.time * 1e12, point.volts);
        out << text;
    }
    out << "+ )\n";
    if (!out) fail(__LINE__, "write failed on " + path);
}

void write_tx_pwl(const std::vector<int>& levels, const TxSpec& spec, const std::string& p_path,
                  const std::string& n_path) {
    const std::vector<PwlPoint> p = tx_wave(levels, spec);
    std::vector<PwlPoint> n = p;
    for (PwlPoint& point : n) point.volts = 0.0 - point.volts;
    write_pwl_source(p_path, "vtxp", spec.node_p, spec.ref, p);
    write_pwl_source(n_path, "vtxn", spec.node_n, spec.ref, n);
}

}  // namespace jelvar
