#include "jelvar/fpe.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace jelvar {

namespace {

[[noreturn]] void fail(int line, const std::string& what)
{
    throw std::runtime_error("model/src/fpe.cpp:" + std::to_string(line) + ": " + what);
}

double normal_cdf(double x) { return 0.5 * std::erfc(-x / std::sqrt(2.0)); }

// probability of a normal variable inside [a, b]
double normal_mass(double a, double b, double mean, double sigma)
{
    return normal_cdf((b - mean) / sigma) - normal_cdf((a - mean) / sigma);
}

double minmod(double a, double b)
{
    if (a > 0.0 && b > 0.0) return std::min(a, b);
    if (a < 0.0 && b < 0.0) return std::max(a, b);
    return 0.0;
}

double minmod(double a, double b, double c) { return minmod(a, minmod(b, c)); }

Axis from_faces(std::vector<double> faces)
{
    Axis axis;
    axis.faces = std::move(faces);
    const std::size_t n = axis.faces.size() - 1;
    axis.centres.resize(n);
    axis.widths.resize(n);
    for (std::size_t i = 0; i < n; ++i) {
        axis.centres[i] = 0.5 * (axis.faces[i] + axis.faces[i + 1]);
        axis.widths[i] = axis.faces[i + 1] - axis.faces[i];
    }
    return axis;
}

}  // namespace

double Axis::min_width() const { return *std::min_element(widths.begin(), widths.end()); }

Axis Axis::uniform(double lo, double hi, int n)
{
    if (n < 1 || !(hi > lo)) fail(__LINE__, "uniform axis needs n >= 1 and hi > lo");
    std::vector<double> faces(n + 1);
    for (int i = 0; i <= n; ++i) faces[i] = lo + (hi - lo) * i / n;
    return from_faces(std::move(faces));
}

Axis Axis::graded(double half, int n, double dx_centre)
{
    if (n < 2 || n % 2 != 0) fail(__LINE__, "graded axis needs an even cell count");
    if (!(half > 0.0) || !(dx_centre > 0.0)) fail(__LINE__, "graded axis needs positive sizes");
    if (dx_centre >= 2.0 * half / n) return uniform(-half, half, n);

    // centre width half * sinh(2 beta / n) / sinh(beta) falls as beta grows
    auto centre = [&](double beta) { return half * std::sinh(2.0 * beta / n) / std::sinh(beta); };
    double lo = 1e-9, hi = 1.0;
    while (centre(hi) > dx_centre) {
        hi *= 2.0;
        if (hi > 600.0) fail(__LINE__, "graded axis cannot reach the centre width asked");
    }
    for (int k = 0; k < 200; ++k) {
        const double mid = 0.5 * (lo + hi);
        (centre(mid) > dx_centre ? lo : hi) = mid;
    }
    const double beta = 0.5 * (lo + hi);
    std::vector<double> faces(n + 1);
    for (int i = 0; i <= n; ++i) {
        const double u = -1.0 + 2.0 * i / n;
        faces[i] = half * std::sinh(beta * u) / std::sinh(beta);
    }
    faces[n / 2] = 0.0;
    faces[0] = -half;
    faces[n] = half;
    return from_faces(std::move(faces));
}

Fpe2::Fpe2(Axis vd, Axis vc, FpeOptions options)
    : vd_(std::move(vd)), vc_(std::move(vc)), options_(options)
{
    const int n = nd(), m = nc();
    if (n < 3 || m < 1) fail(__LINE__, "grid needs at least 3 vd cells and 1 vc cell");
    if (!(options_.cfl > 0.0 && options_.cfl <= 0.5))
        fail(__LINE__, "cfl must be in (0, 0.5] to keep the density positive");
    p_.assign(static_cast<std::size_t>(n) * m, 0.0);
    sd_ = sc_ = p_;
    flux_d_.assign(static_cast<std::size_t>(n + 1) * m, 0.0);
    flux_c_.assign(static_cast<std::size_t>(n) * (m + 1), 0.0);

    // diffusion geometry (1/h- + 1/h+) / w, zero-flux ends contribute nothing
    kd_.resize(n);
    for (int i = 0; i < n; ++i) {
        double sum = 0.0;
        if (i > 0) sum += 1.0 / (vd_.centres[i] - vd_.centres[i - 1]);
        else if (options_.absorbing_vd) sum += 1.0 / (vd_.centres[0] - vd_.faces[0]);
        if (i < n - 1) sum += 1.0 / (vd_.centres[i + 1] - vd_.centres[i]);
        else if (options_.absorbing_vd) sum += 1.0 / (vd_.faces[n] - vd_.centres[n - 1]);
        kd_[i] = sum / vd_.widths[i];
    }
    kc_.resize(m);
    for (int j = 0; j < m; ++j) {
        double sum = 0.0;
        if (j > 0) sum += 1.0 / (vc_.centres[j] - vc_.centres[j - 1]);
        if (j < m - 1) sum += 1.0 / (vc_.centres[j + 1] - vc_.centres[j]);
        kc_[j] = sum / vc_.widths[j];
    }
}

void Fpe2::set_gaussian(double mean_d, double sigma_d, double mean_c, double sigma_c)
{
    if (!(sigma_d > 0.0) || !(sigma_c > 0.0)) fail(__LINE__, "initial spread must be positive");
    const int n = nd(), m = nc();
    std::vector<double> wd(n), wc(m);
    for (int i = 0; i < n; ++i) wd[i] = normal_mass(vd_.faces[i], vd_.faces[i + 1], mean_d, sigma_d);
    for (int j = 0; j < m; ++j) wc[j] = normal_mass(vc_.faces[j], vc_.faces[j + 1], mean_c, sigma_c);
    wc[0] += normal_cdf((vc_.faces[0] - mean_c) / sigma_c);
    wc[m - 1] += 1.0 - normal_cdf((vc_.faces[m] - mean_c) / sigma_c);

    const double below = normal_cdf((vd_.faces[0] - mean_d) / sigma_d);
    const double above = 1.0 - normal_cdf((vd_.faces[n] - mean_d) / sigma_d);
    if (options_.absorbing_vd) {
        low_ = below;
        high_ = above;
    } else {
        low_ = high_ = 0.0;
        wd[0] += below;
        wd[n - 1] += above;
    }
    for (int i = 0; i < n; ++i)
        for (int j = 0; j < m; ++j) p_[i * m + j] = wd[i] * wc[j] / (vd_.widths[i] * vc_.widths[j]);
}

double Fpe2::mass() const
{
    double sum = 0.0;
    const int m = nc();
    for (int i = 0; i < nd(); ++i)
        for (int j = 0; j < m; ++j) sum += p_[i * m + j] * vd_.widths[i] * vc_.widths[j];
    return sum;
}

double Fpe2::mean_vd() const
{
    double sum = 0.0;
    const int m = nc();
    for (int i = 0; i < nd(); ++i)
        for (int j = 0; j < m; ++j) sum += p_[i * m + j] * vd_.widths[i] * vc_.widths[j] * vd_.centres[i];
    return sum / mass();
}

// Sheppard's correction takes the w^2 / 12 of grouping out of the cell-centre moments
double Fpe2::variance_vd() const
{
    const double mean = mean_vd();
    double sum = 0.0;
    const int m = nc();
    for (int i = 0; i < nd(); ++i) {
        const double x = vd_.centres[i] - mean;
        const double second = x * x - vd_.widths[i] * vd_.widths[i] / 12.0;
        for (int j = 0; j < m; ++j) sum += p_[i * m + j] * vd_.widths[i] * vc_.widths[j] * second;
    }
    return sum / mass();
}

double Fpe2::mean_vc() const
{
    double sum = 0.0;
    const int m = nc();
    for (int i = 0; i < nd(); ++i)
        for (int j = 0; j < m; ++j) sum += p_[i * m + j] * vd_.widths[i] * vc_.widths[j] * vc_.centres[j];
    return sum / mass();
}

double Fpe2::variance_vc() const
{
    const double mean = mean_vc();
    double sum = 0.0;
    const int m = nc();
    for (int i = 0; i < nd(); ++i)
        for (int j = 0; j < m; ++j) {
            const double x = vc_.centres[j] - mean;
            const double second = x * x - vc_.widths[j] * vc_.widths[j] / 12.0;
            sum += p_[i * m + j] * vd_.widths[i] * vc_.widths[j] * second;
        }
    return sum / mass();
}

// limited slopes along vd, with mirror ghosts at the ends (odd when absorbing)
void Fpe2::slopes_vd()
{
    const int n = nd(), m = nc();
    const double sign = options_.absorbing_vd ? -1.0 : 1.0;
    for (int i = 0; i < n; ++i) {
        const double x = vd_.centres[i];
        const double xl = i > 0 ? vd_.centres[i - 1] : 2.0 * vd_.faces[0] - x;
        const double xr = i < n - 1 ? vd_.centres[i + 1] : 2.0 * vd_.faces[n] - x;
        for (int j = 0; j < m; ++j) {
            const double p = p_[i * m + j];
            const double pl = i > 0 ? p_[(i - 1) * m + j] : sign * p;
            const double pr = i < n - 1 ? p_[(i + 1) * m + j] : sign * p;
            const double left = (p - pl) / (x - xl), right = (pr - p) / (xr - x);
            sd_[i * m + j] = options_.limiter == Limiter::mc
                ? minmod(2.0 * left, (pr - pl) / (xr - xl), 2.0 * right)
                : minmod(left, right);
        }
    }
}

// limited slopes along vc, zero at the reflecting ends
void Fpe2::slopes_vc()
{
    const int n = nd(), m = nc();
    for (int i = 0; i < n; ++i)
        for (int j = 0; j < m; ++j) {
            if (j == 0 || j == m - 1) {
                sc_[i * m + j] = 0.0;
                continue;
            }
            const double x = vc_.centres[j], xl = vc_.centres[j - 1], xr = vc_.centres[j + 1];
            const double p = p_[i * m + j], pl = p_[i * m + j - 1], pr = p_[i * m + j + 1];
            const double left = (p - pl) / (x - xl), right = (pr - p) / (xr - x);
            sc_[i * m + j] = options_.limiter == Limiter::mc
                ? minmod(2.0 * left, (pr - pl) / (xr - xl), 2.0 * right)
                : minmod(left, right);
        }
}

// Largest step that keeps every cell inside the CFL and diffusion limits of both
// directions at once: dt * sum(|a| / (cfl dx) + D (1/h- + 1/h+) / dx) <= 1.
double Fpe2::step_bound(const FpeCoefficients& k) const
{
    const int n = nd(), m = nc();
    double worst = 0.0;
    for (int i = 0; i < n; ++i)
        for (int j = 0; j < m; ++j) {
            const double a_d = std::max(std::fabs(k.ad[i * m + j]), std::fabs(k.ad[(i + 1) * m + j]));
            const double a_c = std::max(std::fabs(k.ac[i * (m + 1) + j]), std::fabs(k.ac[i * (m + 1) + j + 1]));
            const double rate = a_d / (options_.cfl * vd_.widths[i]) + a_c / (options_.cfl * vc_.widths[j])
                + k.dd * kd_[i] + k.dc * kc_[j];
            worst = std::max(worst, rate);
        }
    if (!(worst > 0.0) || !std::isfinite(worst)) fail(__LINE__, "drift and diffusion are all zero or not finite");
    return 1.0 / worst;
}

void Fpe2::step(const FpeCoefficients& k, double dt)
{
    const int n = nd(), m = nc();
    slopes_vd();
    slopes_vc();

    // vd faces: H = a (p- + p+) / 2 - |a| (p+ - p-) / 2 - D dp/dx
    for (int j = 0; j < m; ++j) {
        {
            const double a = k.ad[j];
            double f = 0.0;
            if (options_.absorbing_vd) {
                const double h = vd_.centres[0] - vd_.faces[0];
                const double inside = std::max(p_[j] - sd_[j] * h, 0.0);
                f = std::min(a, 0.0) * inside - k.dd * p_[j] / h;
            }
            flux_d_[j] = f;
        }
        for (int i = 1; i < n; ++i) {
            const double face = vd_.faces[i];
            const double minus = p_[(i - 1) * m + j] + sd_[(i - 1) * m + j] * (face - vd_.centres[i - 1]);
            const double plus = p_[i * m + j] - sd_[i * m + j] * (vd_.centres[i] - face);
            const double a = k.ad[i * m + j];
            flux_d_[i * m + j] = 0.5 * a * (minus + plus) - 0.5 * std::fabs(a) * (plus - minus)
                - k.dd * (p_[i * m + j] - p_[(i - 1) * m + j]) / (vd_.centres[i] - vd_.centres[i - 1]);
        }
        {
            const double a = k.ad[n * m + j];
            double f = 0.0;
            if (options_.absorbing_vd) {
                const double h = vd_.faces[n] - vd_.centres[n - 1];
                const double inside = std::max(p_[(n - 1) * m + j] + sd_[(n - 1) * m + j] * h, 0.0);
                f = std::max(a, 0.0) * inside + k.dd * p_[(n - 1) * m + j] / h;
            }
            flux_d_[n * m + j] = f;
        }
    }

    // vc faces, closed at both ends
    for (int i = 0; i < n; ++i) {
        flux_c_[i * (m + 1)] = 0.0;
        flux_c_[i * (m + 1) + m] = 0.0;
        for (int j = 1; j < m; ++j) {
            const double face = vc_.faces[j];
            const double minus = p_[i * m + j - 1] + sc_[i * m + j - 1] * (face - vc_.centres[j - 1]);
            const double plus = p_[i * m + j] - sc_[i * m + j] * (vc_.centres[j] - face);
            const double a = k.ac[i * (m + 1) + j];
            flux_c_[i * (m + 1) + j] = 0.5 * a * (minus + plus) - 0.5 * std::fabs(a) * (plus - minus)
                - k.dc * (p_[i * m + j] - p_[i * m + j - 1]) / (vc_.centres[j] - vc_.centres[j - 1]);
        }
    }

    // outflow through the decision levels
    for (int j = 0; j < m; ++j) {
        low_ -= flux_d_[j] * vc_.widths[j] * dt;
        high_ += flux_d_[n * m + j] * vc_.widths[j] * dt;
    }

    for (int i = 0; i < n; ++i)
        for (int j = 0; j < m; ++j)
            p_[i * m + j] -= dt * ((flux_d_[(i + 1) * m + j] - flux_d_[i * m + j]) / vd_.widths[i]
                                   + (flux_c_[i * (m + 1) + j + 1] - flux_c_[i * (m + 1) + j]) / vc_.widths[j]);
}

FpeResult Fpe2::run(double t0, double t1, const Update& update)
{
    if (!(t1 >= t0)) fail(__LINE__, "run needs t1 >= t0");
    const int n = nd(), m = nc();
    FpeCoefficients k;
    k.ad.assign(static_cast<std::size_t>(n + 1) * m, 0.0);
    k.ac.assign(static_cast<std::size_t>(n) * (m + 1), 0.0);

    FpeResult result;
    double t = t0, bound = 0.0;
    bool first = true;
    while (t < t1) {
        bool changed = first;
        update(t, k, changed);
        if (changed) bound = step_bound(k);
        first = false;
        const double dt = std::min(bound, t1 - t);
        step(k, dt);
        t += dt;
        ++result.steps;
        if (options_.mass_floor > 0.0 && (result.steps & 63) == 0 && mass() < options_.mass_floor) break;
    }
    result.t = t;
    result.p1 = high_;
    result.p0 = low_;
    result.pu = mass();
    return result;
}

}  // namespace jelvar
