#include "jelvar/latch.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace jelvar {

namespace {

[[noreturn]] void fail(int line, const std::string& what)
{
    throw std::runtime_error("model/src/latch.cpp:" + std::to_string(line) + ": " + what);
}

double smoothstep(double x)
{
    x = std::clamp(x, 0.0, 1.0);
    return x * x * (3.0 - 2.0 * x);
}

void check_axis(const std::vector<double>& axis, std::size_t values, const char* what, int line)
{
    if (axis.size() < 2 || values != axis.size()) fail(line, std::string(what) + " table has a wrong length");
    for (std::size_t i = 1; i < axis.size(); ++i)
        if (!(axis[i] > axis[i - 1])) fail(line, std::string(what) + " axis is not ascending");
}

void check_branch(const LatchBranch& branch, const std::vector<double>& vc_axis, const char* what)
{
    if (branch.levels.size() < 2) fail(__LINE__, std::string(what) + " branch needs at least two gate levels");
    for (std::size_t k = 0; k < branch.levels.size(); ++k) {
        const LatchLevel& level = branch.levels[k];
        if (k > 0 && !(level.gate > branch.levels[k - 1].gate))
            fail(__LINE__, std::string(what) + " gate levels are not ascending");
        if (!(level.width > 0.0) || !(level.knee > 0.0) || !(level.cd > 0.0) || !(level.cc > 0.0))
            fail(__LINE__, std::string(what) + " level " + std::to_string(k) + " has a non-positive width, knee or capacitance");
        check_axis(vc_axis, level.sum_vc.size(), "vc", __LINE__);
        check_axis(branch.x_axis, level.sum_x.size(), what, __LINE__);
    }
}

std::vector<double> gates_of(const LatchBranch& branch)
{
    std::vector<double> gates;
    for (const LatchLevel& level : branch.levels) gates.push_back(level.gate);
    return gates;
}

}  // namespace

double soft_clip(double x, double width, double knee)
{
    const double u = x / width;
    return u / std::pow(1.0 + std::pow(std::fabs(u), knee), 1.0 / knee);
}

double interpolate(const std::vector<double>& axis, const std::vector<double>& values, double x)
{
    if (x <= axis.front()) return values.front();
    if (x >= axis.back()) return values.back();
    const auto upper = std::upper_bound(axis.begin(), axis.end(), x);
    const std::size_t i = static_cast<std::size_t>(upper - axis.begin()) - 1;
    const double w = (x - axis[i]) / (axis[i + 1] - axis[i]);
    return values[i] + w * (values[i + 1] - values[i]);
}

void bracket(const std::vector<double>& axis, double x, int& k, double& w)
{
    const int n = static_cast<int>(axis.size());
    if (x <= axis.front()) { k = 0; w = 0.0; return; }
    if (x >= axis.back()) { k = n - 1; w = 0.0; return; }
    const auto upper = std::upper_bound(axis.begin(), axis.end(), x);
    k = static_cast<int>(upper - axis.begin()) - 1;
    w = (x - axis[k]) / (axis[k + 1] - axis[k]);
}

// rising ramp of length T from t = -T/2, through a lag: y = high/T (x - lag (1 - exp(-x/lag)))
// during the ramp, then an exponential approach to high
double ClockEdge::ckr(double t, double lag) const
{
    const double span = ramp(), x = t + 0.5 * span;
    if (x <= 0.0) return 0.0;
    if (lag <= 0.0) return high * std::min(x / span, 1.0);
    if (x <= span) return high / span * (x - lag * (1.0 - std::exp(-x / lag)));
    const double end = high / span * (span - lag * (1.0 - std::exp(-span / lag)));
    const double decay = std::exp(-(x - span) / lag);
    return decay < 1e-12 ? high : high - (high - end) * decay;
}

double ClockEdge::ckt(double t, double lag) const { return high - ckr(t, lag); }

LatchModel::LatchModel(LatchParams params, LatchAssumptions assumptions)
    : params_(std::move(params)), assumptions_(assumptions)
{
    const LatchParams& p = params_;
    if (!(p.r > 0.0) || !std::isfinite(p.r)) fail(__LINE__, "load resistance must be positive");
    if (!(p.vdd > 0.0)) fail(__LINE__, "supply must be positive");
    check_branch(p.track, p.vc_axis, "track");
    check_branch(p.regen, p.vc_axis, "regeneration");
    if (gates_of(p.track) != gates_of(p.regen)) fail(__LINE__, "track and regeneration gate levels differ");
    if (std::fabs(p.track.levels[0].cd - p.regen.levels[0].cd) > 1e-18)
        fail(__LINE__, "level 0 of both branches must be the same switched-off instance");
    if (!(assumptions_.noise_in > 0.0) || !(assumptions_.t_avail > 0.0)
        || !(assumptions_.decision_fraction > 0.0 && assumptions_.decision_fraction < 1.0))
        fail(__LINE__, "noise, time available and decision fraction must be positive (fraction below 1)");
    gates_ = gates_of(p.track);

    // held swing: stable root of -vd/R - dI_regen = 0 with the regeneration switch fully on
    auto held_rate = [&](double vd) {
        const double vc = vc_equilibrium(0.0, vd, 0.0, p.vdd, 0.0);
        double diff = 0.0, sum = 0.0;
        regen(p.vdd, vd, vc, diff, sum);
        return -vd / p.r - diff;
    };
    if (!(held_rate(1e-3) > 0.0)) fail(__LINE__, "regeneration loop gain is below one, the latch cannot hold");
    const double step = 5e-3;
    double vd = 1e-3;
    while (held_rate(vd + step) > 0.0) {
        vd += step;
        if (vd > 2.0 * p.vdd) fail(__LINE__, "held swing does not settle below twice the supply");
    }
    double lo = vd, hi = vd + step;
    for (int k = 0; k < 60; ++k) {
        const double mid = 0.5 * (lo + hi);
        (held_rate(mid) > 0.0 ? lo : hi) = mid;
    }
    held_ = 0.5 * (lo + hi);

    // noise current from the input-referred budget: var(vd) = D_d tau = (noise_in * gain)^2
    q_ = 1.0;
    const TrackState state = track_state(0.0, 0.0);
    const double dd = std::pow(assumptions_.noise_in * state.gain, 2) / state.tau;
    q_ = cd(p.vdd, 0.0) * std::sqrt(dd);
}

double level_diff(const LatchParams& params, const LatchBranch& branch, int k, double x, double vd, double vc)
{
    const LatchLevel& level = branch.levels[k];
    if (level.amplitude == 0.0 && level.gds == 0.0) return 0.0;
    const double nominal = interpolate(params.vc_axis, level.sum_vc, params.vc_nominal);
    const double scale = nominal > 1e-9 ? interpolate(params.vc_axis, level.sum_vc, vc) / nominal : 1.0;
    return -scale * level.amplitude * soft_clip(x, level.width, level.knee) + level.gds * vd;
}

double level_sum(const LatchParams& params, const LatchBranch& branch, int k, double x, double vc)
{
    const LatchLevel& level = branch.levels[k];
    const double at_vc = interpolate(params.vc_axis, level.sum_vc, vc);
    const double nominal = interpolate(params.vc_axis, level.sum_vc, params.vc_nominal);
    if (!(nominal > 1e-9)) return at_vc;
    return at_vc * interpolate(branch.x_axis, level.sum_x, x) / nominal;
}

// a branch's currents at a gate voltage between two characterised levels; x is its input
void LatchModel::branch(const LatchBranch& which, double gate, double x, double vd, double vc,
                        double& diff, double& sum) const
{
    int k;
    double w;
    bracket(gates_, gate, k, w);
    diff = level_diff(params_, which, k, x, vd, vc);
    sum = level_sum(params_, which, k, x, vc);
    if (w > 0.0) {
        diff += w * (level_diff(params_, which, k + 1, x, vd, vc) - diff);
        sum += w * (level_sum(params_, which, k + 1, x, vc) - sum);
    }
}

void LatchModel::track(double gate, double vin, double vd, double vc, double& diff, double& sum) const
{
    branch(params_.track, gate, vin, vd, vc, diff, sum);
}

void LatchModel::regen(double gate, double vd, double vc, double& diff, double& sum) const
{
    branch(params_.regen, gate, vd, vd, vc, diff, sum);
}

// instance capacitances add, less the switched-off instance counted twice
double LatchModel::capacitance(double LatchLevel::*which, double ckt, double ckr) const
{
    int kt, kr;
    double wt, wr;
    bracket(gates_, ckt, kt, wt);
    bracket(gates_, ckr, kr, wr);
    const auto& t = params_.track.levels;
    const auto& r = params_.regen.levels;
    const double ct = t[kt].*which + (wt > 0.0 ? wt * (t[kt + 1].*which - t[kt].*which) : 0.0);
    const double cr = r[kr].*which + (wr > 0.0 ? wr * (r[kr + 1].*which - r[kr].*which) : 0.0);
    return ct + cr - t[0].*which;
}

double LatchModel::cd(double ckt, double ckr) const
{
    return capacitance(&LatchLevel::cd, ckt, ckr);
}

double LatchModel::cc(double ckt, double ckr) const
{
    return capacitance(&LatchLevel::cc, ckt, ckr);
}

void LatchModel::gates(const ClockEdge& edge, double t, double& ckt, double& ckr) const
{
    ckt = edge.ckt(t, params_.lag_track);
    ckr = edge.ckr(t, params_.lag_regen);
}

void LatchModel::drift(double vin, double vd, double vc, double ckt, double ckr, double droop,
                       double& ad, double& ac) const
{
    double dt, st, dr, sr;
    track(ckt, vin, vd, vc, dt, st);
    regen(ckr, vd, vc, dr, sr);
    ad = (-vd / params_.r - dt - dr) / cd(ckt, ckr);
    ac = ((params_.vdd - droop - vc) / params_.r - 0.5 * (st + sr)) / cc(ckt, ckr);
}

double LatchModel::vc_equilibrium(double vin, double vd, double ckt, double ckr, double droop) const
{
    const double high = params_.vdd - droop;
    auto rate = [&](double vc) {
        double dt, st, dr, sr;
        track(ckt, vin, vd, vc, dt, st);
        regen(ckr, vd, vc, dr, sr);
        return (high - vc) / params_.r - 0.5 * (st + sr);
    };
    double hi = high + 0.2, lo = high - 0.1;
    for (int k = 0; rate(lo) <= 0.0; ++k) {
        lo -= 0.1;
        if (k > 40) fail(__LINE__, "no common-mode equilibrium above -4 V");
    }
    if (!(rate(hi) < 0.0)) fail(__LINE__, "branch currents are negative at the supply");
    for (int k = 0; k < 60; ++k) {
        const double mid = 0.5 * (lo + hi);
        (rate(mid) > 0.0 ? lo : hi) = mid;
    }
    return 0.5 * (lo + hi);
}

TrackState LatchModel::track_state(double vin, double droop) const
{
    const LatchParams& p = params_;
    const double ckt = p.vdd - droop, ckr = 0.0;
    TrackState state;
    auto vd_rate = [&](double vd, double vc) {
        double ad, ac;
        drift(vin, vd, vc, ckt, ckr, droop, ad, ac);
        return ad;
    };

    double vc = vc_equilibrium(vin, 0.0, ckt, ckr, droop), vd = 0.0;
    for (int pass = 0; pass < 3; ++pass) {
        double lo = -1.5 * p.vdd, hi = 1.5 * p.vdd;
        if (!(vd_rate(lo, vc) > 0.0 && vd_rate(hi, vc) < 0.0))
            fail(__LINE__, "track phase has no single stable vd: the regeneration pair may be on in track");
        for (int k = 0; k < 60; ++k) {
            const double mid = 0.5 * (lo + hi);
            (vd_rate(mid, vc) > 0.0 ? lo : hi) = mid;
        }
        vd = 0.5 * (lo + hi);
        vc = vc_equilibrium(vin, vd, ckt, ckr, droop);
    }
    state.vd = vd;
    state.vc = vc;

    // linearised track: dvd/dt = -(vd - vd0)/tau + gain/tau (vin - vin0)
    const double h = 1e-4;
    const double cdt = cd(ckt, ckr), cct = cc(ckt, ckr);
    const double gd = -(vd_rate(vd + h, vc) - vd_rate(vd - h, vc)) / (2.0 * h) * cdt;
    double dt1, st1, dt2, st2, dr, sr;
    track(ckt, vin + h, vd, vc, dt1, st1);
    track(ckt, vin - h, vd, vc, dt2, st2);
    const double gm = -(dt1 - dt2) / (2.0 * h);
    if (!(gd > 0.0)) fail(__LINE__, "track phase is not stable (differential conductance is not positive)");
    state.tau = cdt / gd;
    state.gain = gm / gd;

    track(ckt, vin, vd, vc + h, dt1, st1);
    track(ckt, vin, vd, vc - h, dt2, st2);
    regen(ckr, vd, vc, dr, sr);
    const double gc = 1.0 / p.r + 0.25 * (st1 - st2) / h;
    if (!(gc > 0.0)) fail(__LINE__, "track common mode is not stable");
    const double dd = q_ * q_ / (cdt * cdt), dc = q_ * q_ / (4.0 * cct * cct);
    state.sigma_vd = std::sqrt(dd * state.tau);
    state.sigma_vc = std::sqrt(dc * cct / gc);
    return state;
}

void LatchModel::vc_range(double vin, double slew, double droop, double& lo, double& hi) const
{
    const double high = params_.vdd - droop, vdec = decision_level();
    const ClockEdge edge{slew, high};
    const double start = -0.5 * edge.ramp();
    const double span = edge.ramp() + 5.0 * std::max(params_.lag_track, params_.lag_regen);
    lo = hi = vc_equilibrium(vin, 0.0, high, 0.0, droop);
    for (int s = 0; s <= 40; ++s) {
        double ckt, ckr;
        gates(edge, start + span * s / 40.0, ckt, ckr);
        for (double vd : {-vdec, 0.0, vdec}) {
            const double vc = vc_equilibrium(vin, vd, ckt, ckr, droop);
            lo = std::min(lo, vc);
            hi = std::max(hi, vc);
        }
    }
    const double pad = 0.15 * (hi - lo) + 2e-3;
    lo -= pad;
    hi += pad;
}

// Heun steps of 10 fs at most
void LatchModel::trajectory(double vin, double slew, double droop, const std::vector<double>& times,
                            std::vector<double>& vd, std::vector<double>& vc) const
{
    const ClockEdge edge{slew, params_.vdd - droop};
    const TrackState state = track_state(vin, droop);
    double t = -0.5 * edge.ramp(), x = state.vd, y = state.vc;
    vd.clear();
    vc.clear();
    auto rate = [&](double time, double d, double c, double& ad, double& ac) {
        double ckt, ckr;
        gates(edge, time, ckt, ckr);
        drift(vin, d, c, ckt, ckr, droop, ad, ac);
    };
    for (double target : times) {
        while (t < target) {
            const double dt = std::min(10e-15, target - t);
            double a1, c1, a2, c2;
            rate(t, x, y, a1, c1);
            rate(t + dt, x + a1 * dt, y + c1 * dt, a2, c2);
            x += 0.5 * (a1 + a2) * dt;
            y += 0.5 * (c1 + c2) * dt;
            t += dt;
        }
        vd.push_back(x);
        vc.push_back(y);
    }
}

Decision LatchModel::solve(double vin, double slew, double droop, const LatchGrid& grid) const
{
    const FpeResult result = solve_detail(vin, slew, droop, grid);
    return {result.p1, result.p0, result.pu};
}

FpeResult LatchModel::solve_detail(double vin, double slew, double droop, const LatchGrid& grid) const
{
    const LatchParams& p = params_;
    if (!(slew > 0.0)) fail(__LINE__, "clock slew must be positive");
    if (!(droop >= 0.0 && droop < 0.5 * p.vdd)) fail(__LINE__, "droop must be in [0, vdd / 2)");
    const double high = p.vdd - droop, vdec = decision_level();
    const TrackState state = track_state(vin, droop);
    const TrackState centre = vin == 0.0 ? state : track_state(0.0, droop);

    double lo, hi;
    vc_range(vin, slew, droop, lo, hi);
    lo = std::min(lo, state.vc - 4.0 * state.sigma_vc);
    hi = std::max(hi, state.vc + 4.0 * state.sigma_vc);
    FpeOptions options;
    options.cfl = grid.cfl;
    options.limiter = grid.limiter;
    options.mass_floor = grid.mass_floor;
    Fpe2 fpe(Axis::graded(vdec, grid.nd, grid.centre_fraction * centre.sigma_vd), Axis::uniform(lo, hi, grid.nc), options);
    fpe.set_gaussian(state.vd, state.sigma_vd, state.vc, std::max(state.sigma_vc, 1e-6));

    // branch currents at the faces, per gate level
    const Axis& ad_axis = fpe.vd();
    const Axis& ac_axis = fpe.vc();
    const int nd = fpe.nd(), nc = fpe.nc(), levels = static_cast<int>(gates_.size());
    const std::size_t nfd = static_cast<std::size_t>(nd + 1) * nc, nfc = static_cast<std::size_t>(nd) * (nc + 1);
    std::vector<std::vector<double>> track_d(levels, std::vector<double>(nfd)), regen_d = track_d;
    std::vector<std::vector<double>> track_c(levels, std::vector<double>(nc + 1));
    std::vector<std::vector<double>> regen_c(levels, std::vector<double>(nfc));
    for (int k = 0; k < levels; ++k) {
        for (int i = 0; i <= nd; ++i)
            for (int j = 0; j < nc; ++j) {
                const double vd = ad_axis.faces[i], vc = ac_axis.centres[j];
                track_d[k][i * nc + j] = level_diff(p, p.track, k, vin, vd, vc);
                regen_d[k][i * nc + j] = level_diff(p, p.regen, k, vd, vd, vc);
            }
        for (int j = 0; j <= nc; ++j) track_c[k][j] = level_sum(p, p.track, k, vin, ac_axis.faces[j]);
        for (int i = 0; i < nd; ++i)
            for (int j = 0; j <= nc; ++j)
                regen_c[k][i * (nc + 1) + j] = level_sum(p, p.regen, k, ad_axis.centres[i], ac_axis.faces[j]);
    }

    // The coefficients are rebuilt only once a gate has moved by 0.2 mV, because the lagged
    // gates creep towards their end values for the rest of the window.
    const ClockEdge edge{slew, high};
    double last_ckt = -1.0, last_ckr = -1.0;
    auto update = [&](double t, FpeCoefficients& coefficients, bool& changed) {
        double ckt, ckr;
        gates(edge, t, ckt, ckr);
        if (!changed && std::fabs(ckt - last_ckt) < 2e-4 && std::fabs(ckr - last_ckr) < 2e-4) return;
        changed = true;
        last_ckt = ckt, last_ckr = ckr;
        int kt, kr;
        double wt, wr;
        bracket(gates_, ckt, kt, wt);
        bracket(gates_, ckr, kr, wr);
        const int kt1 = std::min(kt + 1, levels - 1), kr1 = std::min(kr + 1, levels - 1);
        const double cdt = cd(ckt, ckr), cct = cc(ckt, ckr);
        const double inv_cd = 1.0 / cdt, inv_cc = 1.0 / cct;
        const auto& t0 = track_d[kt];
        const auto& t1 = track_d[kt1];
        const auto& r0 = regen_d[kr];
        const auto& r1 = regen_d[kr1];
        for (int i = 0; i <= nd; ++i) {
            const double load = -ad_axis.faces[i] / p.r;
            for (int j = 0; j < nc; ++j) {
                const std::size_t f = static_cast<std::size_t>(i) * nc + j;
                const double it = t0[f] + wt * (t1[f] - t0[f]);
                const double ir = r0[f] + wr * (r1[f] - r0[f]);
                coefficients.ad[f] = (load - it - ir) * inv_cd;
            }
        }
        const auto& c0 = track_c[kt];
        const auto& c1 = track_c[kt1];
        const auto& s0 = regen_c[kr];
        const auto& s1 = regen_c[kr1];
        for (int i = 0; i < nd; ++i)
            for (int j = 0; j <= nc; ++j) {
                const std::size_t f = static_cast<std::size_t>(i) * (nc + 1) + j;
                const double it = c0[j] + wt * (c1[j] - c0[j]);
                const double ir = s0[f] + wr * (s1[f] - s0[f]);
                coefficients.ac[f] = ((high - ac_axis.faces[j]) / p.r - 0.5 * (it + ir)) * inv_cc;
            }
        coefficients.dd = q_ * q_ * inv_cd * inv_cd;
        coefficients.dc = 0.25 * q_ * q_ * inv_cc * inv_cc;
    };
    return fpe.run(-0.5 * edge.ramp(), assumptions_.t_avail, update);
}

LatchParams synthetic_latch(double vdd, int levels)
{
    if (levels < 2) fail(__LINE__, "synthetic latch needs at least two levels");
    LatchParams p;
    p.vdd = vdd;
    p.r = 1200.0;
    p.vc_nominal = vdd - 0.2;
    p.vcm_in = 0.45;
    p.lag_track = 2e-12;
    p.lag_regen = 3e-12;
    for (int i = 0; i <= 18; ++i) p.vc_axis.push_back(vdd - 0.45 + 0.025 * i);
    for (int i = 0; i <= 24; ++i) p.track.x_axis.push_back(-0.3 + 0.025 * i);
    for (int i = 0; i <= 20; ++i) p.regen.x_axis.push_back(-0.5 + 0.05 * i);

    // switch conduction rises from 0.2 V to 0.55 V of gate; the tail saturates as vc falls
    auto headroom = [](double vc) { return vc > 0.1 ? 1.0 - std::exp(-(vc - 0.1) / 0.06) : 0.0; };
    for (int k = 0; k < levels; ++k) {
        const double gate = vdd * k / (levels - 1);
        const double on = smoothstep((gate - 0.2) / 0.35);
        LatchLevel t, r;
        t.gate = r.gate = gate;
        t.amplitude = 300e-6 * on;
        t.width = 0.06 + 0.06 * on;
        t.knee = 2.0;
        t.gds = 20e-6 * on;
        t.cd = 5.0e-15 + 0.3e-15 * on;
        t.cc = 4.0e-15 + 0.2e-15 * on;
        r.amplitude = 280e-6 * on;
        r.width = 0.05 + 0.05 * on;
        r.knee = 3.0;
        r.gds = 10e-6 * on;
        r.cd = 5.0e-15 + 0.8e-15 * on;
        r.cc = 4.0e-15 + 0.3e-15 * on;
        const double nominal = headroom(p.vc_nominal);
        for (double vc : p.vc_axis) {
            t.sum_vc.push_back(t.amplitude * headroom(vc) / nominal);
            r.sum_vc.push_back(r.amplitude * headroom(vc) / nominal);
        }
        for (double x : p.track.x_axis) t.sum_x.push_back(t.amplitude * (1.0 + 0.03 * x * x / 0.09));
        for (double x : p.regen.x_axis) r.sum_x.push_back(r.amplitude * (1.0 + 0.05 * x * x / 0.25));
        p.track.levels.push_back(t);
        p.regen.levels.push_back(r);
    }
    p.regen.levels[0].cd = p.track.levels[0].cd;
    p.regen.levels[0].cc = p.track.levels[0].cc;
    return p;
}

}  // namespace jelvar
