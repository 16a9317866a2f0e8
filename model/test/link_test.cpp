#include "jelvar/link.hpp"
#include "jelvar/phase.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <stdexcept>

using namespace jelvar;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ui = 62.5e-12;
constexpr double edge = 15e-12;
constexpr std::size_t symbols = 127;
const double harmonic = 1.0 / (symbols * ui);

// gain / (1 + j f / pole) exp(-j 2 pi f delay) on the given frequencies
FrequencyResponse single_pole(const std::vector<double>& f, double gain, double pole,
                              double delay = 0.0)
{
    FrequencyResponse response{f, {}};
    for (double x : f)
        response.h.push_back(gain / std::complex<double>(1.0, x / pole) *
                             std::polar(1.0, -2 * pi * x * delay));
    return response;
}

std::vector<double> linear_grid(double start, double step, double stop)
{
    std::vector<double> f;
    for (std::size_t k = 0; start + double(k) * step <= stop * (1 + 1e-12); ++k)
        f.push_back(start + double(k) * step);
    return f;
}

// response of a single pole to a 0 to 1 ramp of the edge time
double ramp_step(double t, double tau)
{
    if (t <= 0)
        return 0.0;
    if (t <= edge)
        return (t - tau * (1 - std::exp(-t / tau))) / edge;
    return 1 - tau / edge * (std::exp(-(t - edge) / tau) - std::exp(-t / tau));
}

double pole_pulse(double t, double pole)
{
    const double tau = 1 / (2 * pi * pole);
    return ramp_step(t, tau) - ramp_step(t - ui, tau);
}

std::vector<int> test_pattern()
{
    std::vector<int> pattern;
    unsigned state = 777;
    for (std::size_t i = 0; i < symbols; ++i) {
        state = state * 1103515245u + 12345u;
        pattern.push_back(2 * int((state >> 16) % 4) - 3);
    }
    return pattern;
}

Compression tanh_table(double gain, double limit, double offset)
{
    Compression table;
    for (int i = -1000; i <= 1000; ++i) {
        const double x = i * 1e-3;
        table.in_v.push_back(x);
        table.out_v.push_back(offset + gain * limit * std::tanh(x / limit));
    }
    return table;
}

}  // namespace

TEST(Link, PulseOfSinglePole)
{
    const auto response = single_pole(linear_grid(0.0, harmonic, 256e9), 0.8, 10e9);
    const auto pulse = pulse_response(response, symbols);
    ASSERT_EQ(pulse.size(), symbols * 32);

    double area = 0.0, worst = 0.0;
    for (std::size_t n = 0; n < pulse.size(); ++n) {
        area += pulse[n] * ui / 32;
        worst = std::max(worst, std::abs(pulse[n] - 0.8 * pole_pulse(n * ui / 32, 10e9)));
    }
    EXPECT_NEAR(area / ui, 0.8, 1e-9);
    EXPECT_LT(worst, 5e-4);
    EXPECT_NEAR(pulse[40], 0.8 * pole_pulse(40 * ui / 32, 10e9), 1e-3);
}

TEST(Link, CoarseAndLogGridsInterpolate)
{
    std::vector<double> log_grid;
    for (int i = 0; i <= 550; ++i)
        log_grid.push_back(1e6 * std::pow(10.0, i / 100.0));
    for (const auto& f : {linear_grid(0.0, 250e6, 300e9), log_grid}) {
        const auto pulse = pulse_response(single_pole(f, 0.8, 10e9), symbols);
        double worst = 0.0;
        for (std::size_t n = 0; n < pulse.size(); ++n)
            worst = std::max(worst, std::abs(pulse[n] - 0.8 * pole_pulse(n * ui / 32, 10e9)));
        EXPECT_LT(worst, 2e-3);
    }
}

TEST(Link, DelayMovesBestPhase)
{
    const auto f = linear_grid(0.0, harmonic, 256e9);
    const auto pattern = test_pattern();
    const auto compression = linear_compression(1.0);
    const auto base = eye_min_mv(link_eye(single_pole(f, 0.8, 10e9), compression, pattern, 0.1));

    for (int steps : {5, 3 * 32 + 5, 57}) {
        const double delay = steps * ui / 32;
        const auto moved =
            eye_min_mv(link_eye(single_pole(f, 0.8, 10e9, delay), compression, pattern, 0.1));
        ASSERT_EQ(moved.size(), 32u);
        for (std::size_t i = 0; i < 32; ++i)
            ASSERT_NEAR(moved[(i + steps) % 32], base[i], 1e-9) << i;
        EXPECT_EQ(pick_phase(moved).index, (pick_phase(base).index + steps) % 32) << steps;
    }
}

TEST(Link, PureDelayMovesBestPhase)
{
    const auto f = linear_grid(0.0, harmonic, 256e9);
    const auto pattern = test_pattern();
    auto delayed = [&](double delay) {
        FrequencyResponse response{f, {}};
        for (double x : f)
            response.h.push_back(std::polar(1.0, -2 * pi * x * delay));
        return eye_min_mv(link_eye(response, linear_compression(1.0), pattern, 0.1));
    };
    const auto base = delayed(0.0);
    const auto moved = delayed(70 * ui / 32);
    for (std::size_t i = 0; i < 32; ++i)
        ASSERT_NEAR(moved[(i + 70) % 32], base[i], 1e-9) << i;
    EXPECT_EQ(pick_phase(moved).index, (pick_phase(base).index + 6) % 32);
}

TEST(Link, OpenEyeOfFastChannel)
{
    // a 100 GHz pole settles within the flat top, so each eye is two level steps
    const auto f = linear_grid(0.0, harmonic, 256e9);
    const auto eyes = link_eye(single_pole(f, 0.8, 100e9), linear_compression(1.0),
                               test_pattern(), 0.1);
    const auto best = pick_phase(eye_min_mv(eyes));
    const auto& eye = eyes[best.index];
    for (int p = 0; p < 3; ++p) {
        EXPECT_NEAR(eye.height_mv[p], 160.0, 0.5);
        EXPECT_NEAR(eye.centre_mv[p], 160.0 * (p - 1), 0.5);
    }
    EXPECT_NEAR(eye.mean_mv[3], 240.0, 0.5);
    EXPECT_NEAR(eye.mean_mv[0], -240.0, 0.5);
}

TEST(Link, CompressionIsNormalisedAtZero)
{
    const auto table = tanh_table(1.2, 0.5, 0.01);
    EXPECT_NEAR(compress(table, 0.0), 0.0, 1e-12);
    EXPECT_NEAR(compress(table, 0.4), 0.5 * std::tanh(0.8), 2e-4);
    EXPECT_NEAR(compress(table, -0.4), -0.5 * std::tanh(0.8), 2e-4);
    EXPECT_NEAR(compress(linear_compression(0.5), 0.3), 0.3, 1e-12);

    // an outer level of 0.3 V is squeezed as the table says
    const auto f = linear_grid(0.0, harmonic, 256e9);
    const auto eyes = link_eye(single_pole(f, 0.8, 100e9), table, test_pattern(), 0.1);
    const auto& eye = eyes[pick_phase(eye_min_mv(eyes)).index];
    EXPECT_NEAR(eye.mean_mv[3] / eye.mean_mv[2], std::tanh(0.6) / std::tanh(0.2), 2e-3);
}

TEST(Link, BadTablesFail)
{
    auto table = tanh_table(1.0, 0.5, 0.0);
    EXPECT_THROW(compress(table, 1.2), std::runtime_error);
    EXPECT_THROW(compress(Compression{{0.1, 0.2}, {0.1, 0.2}}, 0.15), std::runtime_error);
    EXPECT_THROW(compress(Compression{{-0.1, 0.1, 0.05}, {0, 0, 0}}, 0.0), std::runtime_error);
    EXPECT_THROW(compress(Compression{{-0.1, 0.1}, {0.1, -0.1}}, 0.0), std::runtime_error);
    EXPECT_THROW(compress(Compression{{-0.1, 0.1}, {0.1}}, 0.0), std::runtime_error);
    EXPECT_THROW(linear_compression(0.0), std::runtime_error);

    // 0.3 V of outer level against a table that stops at 0.25 V
    const auto f = linear_grid(0.0, harmonic, 256e9);
    EXPECT_THROW(link_eye(single_pole(f, 0.8, 10e9), linear_compression(0.25), test_pattern(),
                          0.1),
                 std::runtime_error);
}

TEST(Link, BadResponsesFail)
{
    // half a UI of phase per point cannot be unwrapped
    const auto coarse = single_pole(linear_grid(0.0, 1e9, 100e9), 1.0, 10e9, 0.45e-9);
    EXPECT_THROW(pulse_response(coarse, symbols), std::runtime_error);
    const auto narrow = single_pole(linear_grid(0.0, harmonic, 20e9), 1.0, 10e9);
    EXPECT_THROW(pulse_response(narrow, symbols), std::runtime_error);
    const auto late = single_pole(linear_grid(1e9, 1e9, 100e9), 1.0, 10e9);
    EXPECT_THROW(pulse_response(late, symbols), std::runtime_error);

    auto backwards = single_pole(linear_grid(0.0, 1e9, 100e9), 1.0, 10e9);
    std::swap(backwards.f[3], backwards.f[4]);
    EXPECT_THROW(pulse_response(backwards, symbols), std::runtime_error);
    auto ragged = single_pole(linear_grid(0.0, 1e9, 100e9), 1.0, 10e9);
    ragged.h.pop_back();
    EXPECT_THROW(pulse_response(ragged, symbols), std::runtime_error);

    const auto good = single_pole(linear_grid(0.0, harmonic, 256e9), 0.8, 10e9);
    EXPECT_THROW(link_eye(good, linear_compression(1.0), {}, 0.1), std::runtime_error);
    EXPECT_THROW(link_eye(good, linear_compression(1.0), {-3, -1, 2, 3}, 0.1), std::runtime_error);
    EXPECT_THROW(link_eye(good, linear_compression(1.0), {-3, -1, -1, 3}, 0.1), std::runtime_error);
    EXPECT_THROW(link_eye(good, linear_compression(1.0), test_pattern(), 0.0), std::runtime_error);
}
