#include "jelvar/ripple.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <numeric>
#include <stdexcept>

namespace jelvar {

namespace {

constexpr double pi = 3.14159265358979323846;

std::string number(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

// difference a - b on the time points of a inside the window
Wave window_difference(const Wave& a, const Wave& b, const Window& window)
{
    if (!(window.stop > window.start))
        throw std::runtime_error("ripple: empty window");
    if (b.t.empty() || b.t.front() > window.start || b.t.back() < window.stop)
        throw std::runtime_error("ripple: the reference wave does not span the window");
    Wave out;
    for (std::size_t i = 0; i < a.t.size(); ++i)
        if (a.t[i] >= window.start && a.t[i] <= window.stop) {
            out.t.push_back(a.t[i]);
            out.v.push_back(a.v[i] - value_at(b, a.t[i]));
        }
    if (out.t.size() < 8)
        throw std::runtime_error("ripple: fewer than 8 points in the window");
    return out;
}

}  // namespace

double ripple_value(const Ripple& ripple, double t)
{
    const double rise = std::clamp(t / ripple.ramp_s, 0.0, 1.0);
    const double envelope = 0.5 * (1.0 - std::cos(pi * rise));
    return ripple.amplitude_v * envelope *
           std::sin(2 * pi * ripple.freq_hz * (t - ripple.t_ref) + ripple.phase_rad);
}

std::string ripple_expression(const Ripple& ripple)
{
    if (!(ripple.ramp_s > 0.0) || !(ripple.freq_hz > 0.0) || !(ripple.amplitude_v >= 0.0))
        throw std::runtime_error("ripple: ramp, frequency or amplitude out of range");
    return number(ripple.amplitude_v) + " * 0.5 * (1 - cos(" + number(pi) + " * min(max(time / " +
           number(ripple.ramp_s) + ", 0), 1))) * sin(" + number(2 * pi * ripple.freq_hz) +
           " * (time - " + number(ripple.t_ref) + ") + " + number(ripple.phase_rad) + ")";
}

std::vector<int> align_window(const std::vector<double>& volts, const std::vector<int>& pattern,
                              std::size_t stride, std::size_t min_samples)
{
    const std::size_t n = pattern.size();
    if (n == 0)
        throw std::runtime_error("align_window: empty pattern");
    if (stride == 0 || std::gcd(stride, n) != 1)
        throw std::runtime_error("align_window: stride " + std::to_string(stride) +
                                 " does not visit every symbol");
    if (volts.size() < min_samples)
        throw std::runtime_error("align_window: " + std::to_string(volts.size()) +
                                 " samples, fewer than " + std::to_string(min_samples));

    const double mean = std::accumulate(volts.begin(), volts.end(), 0.0) / double(volts.size());
    const double inf = std::numeric_limits<double>::infinity();
    double best = -inf, second = -inf;
    std::size_t best_shift = 0;
    for (std::size_t shift = 0; shift < n; ++shift) {
        double correlation = 0.0;
        for (std::size_t i = 0; i < volts.size(); ++i)
            correlation += (volts[i] - mean) * pattern[(i * stride + shift) % n];
        if (correlation > best) {
            second = best;
            best = correlation;
            best_shift = shift;
        } else if (correlation > second) {
            second = correlation;
        }
    }
    if (!(best > 0.0) || !(best >= 1.25 * second))
        throw std::runtime_error("align_window: no clear alignment of the samples with the pattern");

    std::vector<int> levels(volts.size());
    for (std::size_t i = 0; i < volts.size(); ++i)
        levels[i] = pattern[(i * stride + best_shift) % n];
    return levels;
}

std::vector<std::size_t> edges_in(const std::vector<double>& edges, const Window& window)
{
    std::vector<std::size_t> inside;
    for (std::size_t i = 0; i < edges.size(); ++i)
        if (edges[i] >= window.start && edges[i] < window.stop)
            inside.push_back(i);
    return inside;
}

std::vector<std::size_t> match_edges(const std::vector<double>& reference,
                                     const std::vector<double>& other, double tolerance_s)
{
    if (other.empty())
        throw std::runtime_error("match_edges: no edges to match");
    std::vector<std::size_t> match;
    for (double edge : reference) {
        const auto after = std::lower_bound(other.begin(), other.end(), edge);
        std::size_t k = std::size_t(after - other.begin());
        if (k == other.size() || (k > 0 && edge - other[k - 1] < other[k] - edge))
            --k;
        if (std::abs(other[k] - edge) > tolerance_s)
            throw std::runtime_error("match_edges: no edge within " + number(tolerance_s) +
                                     " s of " + number(edge) + " s");
        if (!match.empty() && k <= match.back())
            throw std::runtime_error("match_edges: two reference edges share one edge");
        match.push_back(k);
    }
    return match;
}

double shrink_pct(double base_mv, double ripple_mv)
{
    if (!std::isfinite(base_mv) || !std::isfinite(ripple_mv) || !(base_mv > 0.0))
        throw std::runtime_error("shrink_pct: the eye without ripple is closed or not finite");
    return 100.0 * (base_mv - ripple_mv) / base_mv;
}

std::size_t worst_index(const std::vector<double>& values)
{
    if (values.empty())
        throw std::runtime_error("worst_index: no values");
    return std::size_t(std::max_element(values.begin(), values.end()) - values.begin());
}

double ripple_mvpp(const Wave& a, const Wave& b, const Window& window)
{
    const Wave d = window_difference(a, b, window);
    const auto [low, high] = std::minmax_element(d.v.begin(), d.v.end());
    return 1e3 * (*high - *low);
}

double settle_residual_pct(const Wave& a, const Wave& b, const Window& window, double freq_hz)
{
    const Wave d = window_difference(a, b, window);

    // normal equations of v = c0 + c1 sin(wt) + c2 cos(wt)
    const double w = 2 * pi * freq_hz;
    double m[3][4] = {};
    for (std::size_t i = 0; i < d.t.size(); ++i) {
        const double basis[3] = {1.0, std::sin(w * d.t[i]), std::cos(w * d.t[i])};
        for (int r = 0; r < 3; ++r) {
            for (int c = 0; c < 3; ++c)
                m[r][c] += basis[r] * basis[c];
            m[r][3] += basis[r] * d.v[i];
        }
    }
    for (int p = 0; p < 3; ++p) {
        int pivot = p;
        for (int r = p + 1; r < 3; ++r)
            if (std::abs(m[r][p]) > std::abs(m[pivot][p]))
                pivot = r;
        if (!(std::abs(m[pivot][p]) > 0.0))
            throw std::runtime_error("settle_residual_pct: the window cannot fix a sinusoid");
        std::swap(m[p], m[pivot]);
        for (int r = 0; r < 3; ++r)
            if (r != p) {
                const double factor = m[r][p] / m[p][p];
                for (int c = p; c < 4; ++c)
                    m[r][c] -= factor * m[p][c];
            }
    }
    const double c0 = m[0][3] / m[0][0], c1 = m[1][3] / m[1][1], c2 = m[2][3] / m[2][2];
    const double amplitude = std::hypot(c1, c2);
    if (!(amplitude > 0.0))
        throw std::runtime_error("settle_residual_pct: no ripple at the frequency");

    double worst = 0.0;
    for (std::size_t i = 0; i < d.t.size(); ++i)
        worst = std::max(worst, std::abs(d.v[i] - c0 - c1 * std::sin(w * d.t[i]) -
                                         c2 * std::cos(w * d.t[i])));
    return 100.0 * worst / amplitude;
}

}  // namespace jelvar
