#include "jelvar/link.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <stdexcept>
#include <string>

namespace jelvar {

namespace {

constexpr double pi = 3.14159265358979323846;

double sinc(double x)
{
    return x == 0.0 ? 1.0 : std::sin(pi * x) / (pi * x);
}

double wrap(double angle)
{
    return angle - 2 * pi * std::round(angle / (2 * pi));
}

double table_value(const Compression& table, double x)
{
    const auto& in = table.in_v;
    if (x < in.front() || x > in.back())
        throw std::runtime_error("compress: input " + std::to_string(x) +
                                 " V outside the table's " + std::to_string(in.front()) + " to " +
                                 std::to_string(in.back()) + " V");
    const auto after = std::upper_bound(in.begin(), in.end(), x);
    const std::size_t i = std::min<std::size_t>(after - in.begin(), in.size() - 1) - 1;
    const double w = (x - in[i]) / (in[i + 1] - in[i]);
    return table.out_v[i] + w * (table.out_v[i + 1] - table.out_v[i]);
}

void check_table(const Compression& table)
{
    const auto& in = table.in_v;
    if (in.size() < 2 || in.size() != table.out_v.size())
        throw std::runtime_error("compress: table needs matching input and output columns");
    for (std::size_t i = 0; i < in.size(); ++i) {
        if (!std::isfinite(in[i]) || !std::isfinite(table.out_v[i]))
            throw std::runtime_error("compress: table row " + std::to_string(i) + " not finite");
        if (i > 0 && !(in[i] > in[i - 1]))
            throw std::runtime_error("compress: table input not increasing at row " +
                                     std::to_string(i));
    }
    if (!(in.front() < 0.0 && in.back() > 0.0))
        throw std::runtime_error("compress: table does not span 0 V");
}

// H at f, with magnitude and unwrapped phase interpolated linearly
class Interpolated {
public:
    explicit Interpolated(const FrequencyResponse& response)
    {
        const auto& f = response.f;
        const auto& h = response.h;
        if (f.size() < 2 || f.size() != h.size())
            throw std::runtime_error("pulse_response: response needs two or more matching points");
        for (std::size_t i = 0; i < f.size(); ++i) {
            if (!std::isfinite(f[i]) || !std::isfinite(h[i].real()) || !std::isfinite(h[i].imag()))
                throw std::runtime_error("pulse_response: response point " + std::to_string(i) +
                                         " not finite");
            if (i > 0 && !(f[i] > f[i - 1]))
                throw std::runtime_error("pulse_response: frequency not increasing at point " +
                                         std::to_string(i));
        }
        if (f.front() < 0.0)
            throw std::runtime_error("pulse_response: negative frequency");

        // A real system is real at DC, so below the first point we hold its
        // magnitude and take the DC phase as 0 or pi, whichever is nearer.
        if (f.front() > 0.0) {
            f_.push_back(0.0);
            magnitude_.push_back(std::abs(h.front()));
            phase_.push_back(std::abs(std::arg(h.front())) <= pi / 2 ? 0.0 : pi);
        }
        double largest = 0.0;
        for (const auto& value : h)
            largest = std::max(largest, std::abs(value));
        for (std::size_t i = 0; i < f.size(); ++i) {
            f_.push_back(f[i]);
            magnitude_.push_back(std::abs(h[i]));
            if (phase_.empty()) {
                phase_.push_back(std::arg(h[i]));
                continue;
            }
            const double step = wrap(std::arg(h[i]) - std::arg(std::polar(1.0, phase_.back())));
            if (std::abs(step) > 0.75 * pi && std::abs(h[i]) > 1e-6 * largest)
                throw std::runtime_error("pulse_response: phase steps " + std::to_string(step) +
                                         " rad at " + std::to_string(f[i]) +
                                         " Hz, frequency grid too coarse to unwrap");
            phase_.push_back(phase_.back() + step);
        }
    }

    double top() const { return f_.back(); }

    std::complex<double> operator()(double f) const
    {
        const auto after = std::upper_bound(f_.begin(), f_.end(), f);
        const std::size_t i = std::min<std::size_t>(after - f_.begin(), f_.size() - 1) - 1;
        const double w = (f - f_[i]) / (f_[i + 1] - f_[i]);
        const double magnitude = magnitude_[i] + w * (magnitude_[i + 1] - magnitude_[i]);
        const double phase = phase_[i] + w * (phase_[i + 1] - phase_[i]);
        return std::polar(magnitude, phase);
    }

private:
    std::vector<double> f_, magnitude_, phase_;
};

}  // namespace

Compression linear_compression(double span_v)
{
    if (!(span_v > 0.0))
        throw std::runtime_error("linear_compression: span must be positive");
    return Compression{{-span_v, 0.0, span_v}, {-span_v, 0.0, span_v}};
}

double compress(const Compression& table, double in_v)
{
    check_table(table);
    const auto& in = table.in_v;

    // slope by a central difference as wide as the nearer table step around 0
    const auto upper = std::upper_bound(in.begin(), in.end(), 0.0);
    const auto lower = std::lower_bound(in.begin(), in.end(), 0.0) - 1;
    const double delta = std::min(*upper, -*lower);
    const double slope = (table_value(table, delta) - table_value(table, -delta)) / (2 * delta);
    if (!(slope > 0.0))
        throw std::runtime_error("compress: table slope at 0 V is not positive");

    // g(x) = (c(x) - c(0)) / c'(0)
    return (table_value(table, in_v) - table_value(table, 0.0)) / slope;
}

std::vector<double> pulse_response(const FrequencyResponse& response, std::size_t symbols,
                                   const LinkTiming& timing)
{
    const double ui = timing.ui_s, edge = timing.edge_s;
    if (symbols == 0 || timing.steps_per_ui <= 0 || !(ui > 0.0) || !(edge >= 0.0))
        throw std::runtime_error("pulse_response: bad symbol count or timing");
    const Interpolated h(response);

    const std::size_t m = symbols * std::size_t(timing.steps_per_ui);
    const double period = double(symbols) * ui;
    const double df = 1.0 / period;
    if (response.f.front() > df)
        throw std::runtime_error("pulse_response: response starts above the first harmonic, " +
                                 std::to_string(df) + " Hz");
    if (h.top() < 2.0 / ui)
        throw std::runtime_error("pulse_response: response ends below twice the symbol rate");

    // trapezoid of width ui with 0 to 100 % edges, starting at t = 0
    // P(f) = ui sinc(f ui) sinc(f edge) exp(-j pi f (ui + edge))
    auto spectrum = [&](double f) {
        return ui * sinc(f * ui) * sinc(f * edge) * std::polar(1.0, -pi * f * (ui + edge));
    };

    // Fourier series of the periodic pulse, harmonics above the response's
    // last frequency or at the sample rate's Nyquist dropped
    std::vector<std::complex<double>> coefficient;
    coefficient.push_back(h(0.0) * spectrum(0.0) / period);
    for (std::size_t k = 1; 2 * k < m && double(k) * df <= h.top(); ++k)
        coefficient.push_back(h(double(k) * df) * spectrum(double(k) * df) / period);

    std::vector<std::complex<double>> twiddle(m);
    for (std::size_t n = 0; n < m; ++n)
        twiddle[n] = std::polar(1.0, 2 * pi * double(n) / double(m));

    std::vector<double> pulse(m);
    for (std::size_t n = 0; n < m; ++n) {
        double sum = coefficient[0].real();
        for (std::size_t k = 1; k < coefficient.size(); ++k)
            sum += 2 * (coefficient[k] * twiddle[(k * n) % m]).real();
        pulse[n] = sum;
    }
    return pulse;
}

std::vector<Eye> link_eye(const FrequencyResponse& response, const Compression& compression,
                          const std::vector<int>& pattern, double volts_per_level,
                          const LinkTiming& timing)
{
    if (pattern.empty() || !(volts_per_level > 0.0))
        throw std::runtime_error("link_eye: empty pattern or bad level step");
    const std::size_t symbols = pattern.size();
    const std::size_t steps = std::size_t(timing.steps_per_ui);
    const auto pulse = pulse_response(response, symbols, timing);
    const std::size_t m = pulse.size();

    std::vector<double> amplitude;
    for (int level : pattern) {
        if (level != -3 && level != -1 && level != 1 && level != 3)
            throw std::runtime_error("link_eye: pattern level " + std::to_string(level) +
                                     " is not a PAM4 level");
        amplitude.push_back(compress(compression, level * volts_per_level));
    }

    // y[n] = sum over symbols of a_s p[n - s steps], periodic
    std::vector<double> y(m, 0.0);
    for (std::size_t s = 0; s < symbols; ++s)
        for (std::size_t n = 0; n < m; ++n)
            y[(n + s * steps) % m] += amplitude[s] * pulse[n];

    // Each phase decides on the symbol whose pulse is largest at that phase,
    // so the eye stays cyclic over the UI whatever the channel delay.
    std::vector<Eye> eyes;
    for (std::size_t phase = 0; phase < steps; ++phase) {
        std::size_t cursor = 0;
        for (std::size_t latency = 1; latency < symbols; ++latency)
            if (pulse[latency * steps + phase] > pulse[cursor * steps + phase])
                cursor = latency;

        std::vector<double> volts(symbols);
        for (std::size_t s = 0; s < symbols; ++s)
            volts[s] = y[((s + cursor) * steps + phase) % m];
        eyes.push_back(eye_from_samples(pattern, volts));
    }
    return eyes;
}

std::vector<double> eye_min_mv(const std::vector<Eye>& eyes)
{
    std::vector<double> heights;
    for (const auto& eye : eyes)
        heights.push_back(eye.min_mv);
    return heights;
}

namespace {

// distance from 0 at which the latch reads the other side with probability 1e-12, on the
// positive side (a 0 read) or the negative side (a 1 read)
double input_for_1e12(const LatchTable& table, double slope, double slew, bool positive)
{
    if (!std::isfinite(slope) || !(slew > 0.0))
        throw std::runtime_error("input_at_1e12: bad slope or slew");
    const auto wrong = [&](double x) {
        const Decision d = table.decide(positive ? x : -x, slope, slew, 0.0);
        return positive ? d.p0 : d.p1;
    };
    double low = 0.0, high = 0.1;
    if (wrong(high) > 1e-12)
        throw std::runtime_error("input_at_1e12: error rate above 1e-12 even at 100 mV");
    for (int step = 0; step < 60; ++step) {
        const double mid = 0.5 * (low + high);
        (wrong(mid) > 1e-12 ? low : high) = mid;
    }
    return high;
}

}  // namespace

double input_at_1e12(const LatchTable& table, double slope, double slew)
{
    return input_for_1e12(table, slope, slew, true);
}

double input_below_1e12(const LatchTable& table, double slope, double slew)
{
    return input_for_1e12(table, slope, slew, false);
}

double latch_trip_v(const LatchTable& table, double slew)
{
    const auto ones = [&](double vin) {
        const Decision d = table.decide(vin, slew, 0.0);
        return d.p1 + 0.5 * d.pu;
    };
    double low = -0.05, high = 0.05;
    if (!(ones(low) < 0.5 && ones(high) > 0.5))
        throw std::runtime_error("latch_trip_v: the trip point lies outside +-50 mV");
    for (int step = 0; step < 50; ++step) {
        const double mid = 0.5 * (low + high);
        (ones(mid) < 0.5 ? low : high) = mid;
    }
    return 0.5 * (low + high);
}

namespace {

void check_phase(const std::vector<Eye>& eyes, std::size_t phase, double ui_s, const char* name)
{
    if (eyes.size() < 3 || phase >= eyes.size() || !(ui_s > 0.0))
        throw std::runtime_error(std::string(name) + ": phase " + std::to_string(phase) +
                                 " outside " + std::to_string(eyes.size()) + " eyes, or bad UI");
}

// steeper of eye p's two edges at one phase, V/s, from the neighbouring phases
double edge_slope(const std::vector<Eye>& eyes, std::size_t phase, std::size_t p, double ui_s)
{
    const std::size_t n = eyes.size();
    const Eye& before = eyes[(phase + n - 1) % n];
    const Eye& after = eyes[(phase + 1) % n];
    const double dt = 2 * ui_s / double(n);
    const auto edge = [&](const Eye& eye, double side) {
        return eye.centre_mv[p] + side * 0.5 * eye.height_mv[p];
    };
    return 1e-3 * std::max(std::abs(edge(after, 1) - edge(before, 1)),
                           std::abs(edge(after, -1) - edge(before, -1))) / dt;
}

}  // namespace

double margin_1e12_mv(const std::vector<Eye>& eyes, std::size_t phase, const LatchTable& table,
                      double slew, double ui_s, const std::array<double, 6>& trip_mv)
{
    check_phase(eyes, phase, ui_s, "margin_1e12_mv");
    double margin = 1e9;
    for (std::size_t k = 0; k < trip_mv.size(); ++k) {
        if (!std::isfinite(trip_mv[k]))
            throw std::runtime_error("margin_1e12_mv: trip point of slicer " + std::to_string(k) +
                                     " is not finite");
        const std::size_t p = k % 3;
        const Eye& eye = eyes[phase];
        const double slope = edge_slope(eyes, phase, p, ui_s);
        const double top = eye.centre_mv[p] + 0.5 * eye.height_mv[p];
        const double bottom = eye.centre_mv[p] - 0.5 * eye.height_mv[p];
        margin = std::min({margin, top - trip_mv[k] - 1e3 * input_at_1e12(table, slope, slew),
                           trip_mv[k] - bottom - 1e3 * input_below_1e12(table, slope, slew)});
    }
    return margin;
}

double error_estimate(const std::vector<Eye>& eyes, std::size_t phase, const LatchTable& table,
                      double slew, double ui_s)
{
    check_phase(eyes, phase, ui_s, "error_estimate");
    double worst = 0.0;
    for (std::size_t p = 0; p < 3; ++p) {
        const double half = 0.5e-3 * eyes[phase].height_mv[p];
        worst = std::max(worst, table.decide(half, edge_slope(eyes, phase, p, ui_s), slew, 0.0).p0);
    }
    return worst;
}

}  // namespace jelvar
