#include "jelvar/channel.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>
#include <string>
#include <utility>

namespace jelvar {

namespace {

using complex = std::complex<double>;

constexpr double pi = 3.14159265358979323846;
constexpr double np_to_db = 8.68588963806503655;

[[noreturn]] void fail(int line, const std::string& what) {
    throw std::runtime_error(std::string(__FILE__) + ":" + std::to_string(line) + ": " + what);
}

struct Abcd {
    complex a, b, c, d;
};

Abcd operator*(const Abcd& x, const Abcd& y) {
    return {x.a * y.a + x.b * y.c, x.a * y.b + x.b * y.d, x.c * y.a + x.d * y.c, x.c * y.b + x.d * y.d};
}

Abcd cascade(const Channel& channel, double frequency) {
    const double n = channel.sections;
    const complex z = series_impedance(channel, frequency) / n;
    const complex y = shunt_admittance(channel, frequency) / n;

    // pi section: y/2, z, y/2
    const Abcd half_shunt{1.0, 0.0, y / 2.0, 1.0};
    const Abcd series{1.0, z, 0.0, 1.0};
    const Abcd section = half_shunt * series * half_shunt;
    Abcd ladder{1.0, 0.0, 0.0, 1.0};
    for (int i = 0; i < channel.sections; ++i) ladder = ladder * section;

    // lossless line, beta l = w td
    const double theta = 2.0 * pi * frequency * channel.bulk_delay;
    const complex j(0.0, 1.0);
    const Abcd line{std::cos(theta), j * channel.z0 * std::sin(theta), j * std::sin(theta) / channel.z0,
                    std::cos(theta)};
    return ladder * line;
}

void check(const Channel& channel) {
    if (channel.sections < 1) fail(__LINE__, "channel needs at least one section");
    if (!(channel.z0 > 0.0) || !(channel.l > 0.0) || !(channel.c > 0.0) || !(channel.r_high > 0.0))
        fail(__LINE__, "channel z0, l, c and r_high must be positive");
    if (channel.skin_r.size() != channel.skin_l.size() || channel.dielectric_r.size() != channel.dielectric_c.size())
        fail(__LINE__, "channel branch lists differ in length");
}

// in-place radix-2 FFT, sign -1 forward, +1 inverse (unscaled)
void fft(std::vector<complex>& x, int sign) {
    const std::size_t n = x.size();
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(x[i], x[j]);
    }
    for (std::size_t length = 2; length <= n; length <<= 1) {
        const double angle = sign * 2.0 * pi / static_cast<double>(length);
        const complex step(std::cos(angle), std::sin(angle));
        for (std::size_t start = 0; start < n; start += length) {
            complex w = 1.0;
            for (std::size_t k = 0; k < length / 2; ++k) {
                const complex u = x[start + k];
                const complex v = x[start + k + length / 2] * w;
                x[start + k] = u + v;
                x[start + k + length / 2] = u - v;
                w *= step;
            }
        }
    }
}

Channel build(const ChannelPlan& plan, double skin_scale, double dielectric_scale) {
    Channel channel;
    channel.z0 = plan.z0;
    channel.sections = plan.sections;
    channel.bulk_delay = plan.bulk_delay;

    const double ladder_delay = plan.sections * plan.section_delay;
    channel.l = plan.z0 * ladder_delay;
    channel.c = ladder_delay / plan.z0;

    channel.r_high = skin_scale * std::sqrt(2.0 * pi * plan.skin_top);
    for (double pole : plan.skin_poles) {
        const double w = 2.0 * pi * pole;
        channel.skin_r.push_back(skin_scale * std::sqrt(w));
        channel.skin_l.push_back(channel.skin_r.back() / w);
    }
    for (double pole : plan.dielectric_poles) {
        const double w = 2.0 * pi * pole;
        channel.dielectric_c.push_back(dielectric_scale);
        channel.dielectric_r.push_back(1.0 / (w * dielectric_scale));
    }
    return channel;
}

double pole_spacing(const std::vector<double>& poles) {
    if (poles.size() < 2) return std::log(4.0);
    return std::log(poles.back() / poles.front()) / static_cast<double>(poles.size() - 1);
}

}  // namespace

double target_loss_db(const ChannelPlan& plan, double frequency) {
    const double x = frequency / plan.reference;
    return plan.skin_db * std::sqrt(x) + plan.dielectric_db * x;
}

Channel fit_channel(const ChannelPlan& plan) {
    if (plan.sections < 1 || !(plan.section_delay > 0.0) || !(plan.z0 > 0.0) || plan.bulk_delay < 0.0)
        fail(__LINE__, "plan needs sections, a positive section delay and z0, and no negative delay");
    if (plan.skin_poles.empty() || plan.dielectric_poles.empty()) fail(__LINE__, "plan has no branch poles");
    if (!(plan.skin_db > 0.0) || !(plan.dielectric_db > 0.0)) fail(__LINE__, "plan needs both loss parts");
    if (!(plan.fit_low > 0.0) || !(plan.fit_low < plan.reference)) fail(__LINE__, "fit_low must lie below reference");
    for (double pole : plan.skin_poles)
        if (!(pole > 0.0) || !(pole < plan.skin_top)) fail(__LINE__, "skin poles must lie in (0, skin_top)");
    for (double pole : plan.dielectric_poles)
        if (!(pole > 0.0)) fail(__LINE__, "dielectric poles must be positive");

    // starting point from the continuous branch sums:
    // R = (s spacing / pi) sqrt(w / 2), G = d w pi / (2 spacing), loss = R / 2 z0 + G z0 / 2
    const double w_ref = 2.0 * pi * plan.reference;
    const double r_ref = 2.0 * plan.z0 * plan.skin_db / np_to_db;
    const double g_ref = 2.0 * plan.dielectric_db / (np_to_db * plan.z0);
    double x[2] = {std::log(r_ref * pi / (pole_spacing(plan.skin_poles) * std::sqrt(w_ref / 2.0))),
                   std::log(2.0 * pole_spacing(plan.dielectric_poles) * g_ref / (pi * w_ref))};

    const double frequencies[2] = {plan.fit_low, plan.reference};
    auto residual = [&](const double* point, double* out) {
        const Channel channel = build(plan, std::exp(point[0]), std::exp(point[1]));
        for (int i = 0; i < 2; ++i) out[i] = loss_db(channel, frequencies[i]) - target_loss_db(plan, frequencies[i]);
    };

    // Newton on (ln s, ln d) with a central-difference Jacobian
    for (int iteration = 0; iteration < 50; ++iteration) {
        double f[2];
        residual(x, f);
        if (std::fabs(f[0]) < 1e-9 && std::fabs(f[1]) < 1e-9) return build(plan, std::exp(x[0]), std::exp(x[1]));

        double jacobian[2][2];
        const double h = 1e-6;
        for (int k = 0; k < 2; ++k) {
            double up[2] = {x[0], x[1]}, down[2] = {x[0], x[1]};
            up[k] += h;
            down[k] -= h;
            double f_up[2], f_down[2];
            residual(up, f_up);
            residual(down, f_down);
            for (int i = 0; i < 2; ++i) jacobian[i][k] = (f_up[i] - f_down[i]) / (2.0 * h);
        }
        const double det = jacobian[0][0] * jacobian[1][1] - jacobian[0][1] * jacobian[1][0];
        if (!(std::fabs(det) > 0.0)) fail(__LINE__, "singular Jacobian in the channel fit");
        const double dx0 = (jacobian[1][1] * f[0] - jacobian[0][1] * f[1]) / det;
        const double dx1 = (jacobian[0][0] * f[1] - jacobian[1][0] * f[0]) / det;

        // damp long steps so the scales stay positive and finite
        const double length = std::hypot(dx0, dx1);
        const double damping = length > 1.0 ? 1.0 / length : 1.0;
        x[0] -= damping * dx0;
        x[1] -= damping * dx1;
    }
    fail(__LINE__, "channel fit did not converge in 50 Newton steps");
}

complex series_impedance(const Channel& channel, double frequency) {
    check(channel);
    const complex jw(0.0, 2.0 * pi * frequency);
    complex y_skin = 1.0 / channel.r_high;
    for (std::size_t k = 0; k < channel.skin_r.size(); ++k) y_skin += 1.0 / (channel.skin_r[k] + jw * channel.skin_l[k]);
    return jw * channel.l + 1.0 / y_skin;
}

complex shunt_admittance(const Channel& channel, double frequency) {
    check(channel);
    const complex jw(0.0, 2.0 * pi * frequency);
    complex y = jw * channel.c;
    for (std::size_t k = 0; k < channel.dielectric_r.size(); ++k)
        y += jw * channel.dielectric_c[k] / (1.0 + jw * channel.dielectric_r[k] * channel.dielectric_c[k]);
    return y;
}

// S21 = 2 / (A + B/z0 + C z0 + D), S11 = (A + B/z0 - C z0 - D) / (same)
complex s21(const Channel& channel, double frequency) {
    const Abcd m = cascade(channel, frequency);
    const double z0 = channel.z0;
    return 2.0 / (m.a + m.b / z0 + m.c * z0 + m.d);
}

complex s11(const Channel& channel, double frequency) {
    const Abcd m = cascade(channel, frequency);
    const double z0 = channel.z0;
    return (m.a + m.b / z0 - m.c * z0 - m.d) / (m.a + m.b / z0 + m.c * z0 + m.d);
}

double loss_db(const Channel& channel, double frequency) { return -20.0 * std::log10(std::abs(s21(channel, frequency))); }

double return_loss_db(const Channel& channel, double frequency) {
    return -20.0 * std::log10(std::abs(s11(channel, frequency)));
}

double dc_resistance(const Channel& channel) { return series_impedance(channel, 0.0).real(); }

ReturnLoss worst_return_loss(const Channel& channel, double stop, double step) {
    if (!(step > 0.0) || !(stop >= 0.0)) fail(__LINE__, "return loss scan needs a positive step and no negative stop");
    ReturnLoss worst{return_loss_db(channel, 0.0), 0.0};
    const long count = std::lround(stop / step);
    for (long i = 1; i <= count; ++i) {
        const double f = i * step;
        const double db = return_loss_db(channel, f);
        if (db < worst.db) worst = {db, f};
    }
    return worst;
}

std::vector<double> channel_output(const Channel& channel, const std::vector<double>& source, double dt) {
    check(channel);
    if (source.empty()) fail(__LINE__, "empty source");
    if (!(dt > 0.0)) fail(__LINE__, "time step must be positive");

    // Pad to at least 8 times the source and 100 ns, because the lowest skin
    // pole leaves a tail of some nanoseconds that would otherwise wrap around.
    const double span = std::max(8.0 * source.size() * dt, 100e-9 + source.size() * dt);
    std::size_t n = 1;
    while (static_cast<double>(n) * dt < span) n <<= 1;

    std::vector<complex> x(n, 0.0);
    for (std::size_t i = 0; i < source.size(); ++i) x[i] = source[i];
    fft(x, -1);

    // real signal: fill the upper half as the conjugate of the lower
    const double df = 1.0 / (static_cast<double>(n) * dt);
    for (std::size_t k = 0; k <= n / 2; ++k) {
        const complex h = s21(channel, k * df) / 2.0;
        x[k] *= h;
        if (k > 0 && k < n / 2) x[n - k] = std::conj(x[k]);
    }
    x[n / 2] = x[n / 2].real();
    fft(x, +1);

    std::vector<double> output(source.size());
    for (std::size_t i = 0; i < output.size(); ++i) output[i] = x[i].real() / static_cast<double>(n);
    return output;
}

std::vector<double> channel_pulse(const Channel& channel, double width, double rise, double dt, std::size_t count) {
    const double ramp = rise / 0.8;
    if (!(rise > 0.0) || !(width >= ramp)) fail(__LINE__, "pulse needs a positive rise and a width of at least one ramp");
    if (count == 0) fail(__LINE__, "no samples asked for");

    std::vector<double> source(count);
    for (std::size_t i = 0; i < count; ++i) {
        const double t = i * dt;
        const double up = std::min(std::max(t / ramp, 0.0), 1.0);
        const double down = std::min(std::max((t - width) / ramp, 0.0), 1.0);
        source[i] = up - down;
    }
    return channel_output(channel, source, dt);
}

void write_channel_netlist(const Channel& channel, const std::string& path, const std::string& generator) {
    check(channel);
    if (!(channel.bulk_delay > 0.0)) fail(__LINE__, "an ngspice T line needs a positive delay");
    std::ofstream out(path);
    if (!out) fail(__LINE__, "cannot write " + path);

    const int n = channel.sections;
    auto value = [](double x) {
        char text[32];
        std::snprintf(text, sizeof text, "%.6g", x);
        return std::string(text);
    };

    out << "* Generated by " << generator << ", do not edit.\n";
    out << "* Channel of the lane bench, one RLGC ladder per side and a lossless line behind it.\n";
    char text[160];
    std::snprintf(text, sizeof text, "* loss %.3f dB at 8 GHz, %.3f dB at 16 GHz, %.3f ohm DC per side, bulk delay %.0f ps\n",
                  loss_db(channel, 8e9), loss_db(channel, 16e9), dc_resistance(channel), channel.bulk_delay * 1e12);
    out << text;
    out << ".subckt tb_channel inp inn outp outn vss\n";

    for (const char side : {'p', 'n'}) {
        const std::string in = std::string("in") + side;
        const std::string end = std::string("out") + side;
        auto node = [&](int i) { return i == 0 ? in : std::string(1, side) + std::to_string(i); };

        out << "\n* " << side << " side\n";
        for (int i = 0; i <= n; ++i) {
            // end nodes carry half a shunt
            const double share = (i == 0 || i == n) ? 0.5 / n : 1.0 / n;
            const std::string tag = std::string(1, side) + std::to_string(i);
            out << "c" << tag << " " << node(i) << " vss " << value(channel.c * share) << "\n";
            for (std::size_t k = 0; k < channel.dielectric_r.size(); ++k) {
                const std::string inner = "d" + tag + "_" + std::to_string(k);
                out << "rd" << tag << "_" << k << " " << node(i) << " " << inner << " "
                    << value(channel.dielectric_r[k] / share) << "\n";
                out << "cd" << tag << "_" << k << " " << inner << " vss " << value(channel.dielectric_c[k] * share) << "\n";
            }
            if (i == n) break;

            const std::string middle = "m" + std::string(1, side) + std::to_string(i + 1);
            const std::string next = node(i + 1);
            out << "l" << tag << " " << node(i) << " " << middle << " " << value(channel.l / n) << "\n";
            out << "r" << tag << " " << middle << " " << next << " " << value(channel.r_high / n) << "\n";
            for (std::size_t k = 0; k < channel.skin_r.size(); ++k) {
                const std::string inner = "s" + tag + "_" + std::to_string(k);
                out << "rs" << tag << "_" << k << " " << middle << " " << inner << " " << value(channel.skin_r[k] / n) << "\n";
                out << "ls" << tag << "_" << k << " " << inner << " " << next << " " << value(channel.skin_l[k] / n) << "\n";
            }
        }
        out << "t" << side << " " << node(n) << " vss " << end << " vss z0=" << value(channel.z0)
            << " td=" << value(channel.bulk_delay) << " rel=10\n";
    }
    out << ".ends tb_channel\n";
    if (!out) fail(__LINE__, "write failed on " + path);
}

void write_s21_csv(const Channel& channel, const std::string& path, double stop, double step) {
    if (!(step > 0.0) || !(stop > 0.0)) fail(__LINE__, "csv needs a positive stop and step");
    std::ofstream out(path);
    if (!out) fail(__LINE__, "cannot write " + path);

    out << "frequency_ghz,s21_db,s11_db\n";
    const long count = std::lround(stop / step);
    char text[96];
    for (long i = 0; i <= count; ++i) {
        const double f = i * step;
        std::snprintf(text, sizeof text, "%.4f,%.4f,%.4f\n", f * 1e-9, -loss_db(channel, f), -return_loss_db(channel, f));
        out << text;
    }
    if (!out) fail(__LINE__, "write failed on " + path);
}

}  // namespace jelvar
