#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <random>
#include <sstream>
#include <string>

#include "jelvar/fpe.hpp"
#include "jelvar/latch.hpp"
#include "jelvar/latch_sweep.hpp"

using namespace jelvar;

namespace {

FpeOptions reflecting()
{
    FpeOptions options;
    options.absorbing_vd = false;
    return options;
}

// drift a_d = rate * vd, a_c = 0, constant diffusion
Fpe2::Update linear(const Fpe2& fpe, double rate, double dd, double dc)
{
    return [&fpe, rate, dd, dc](double, FpeCoefficients& k, bool& changed) {
        if (!changed) return;
        const int nd = fpe.nd(), nc = fpe.nc();
        for (int i = 0; i <= nd; ++i)
            for (int j = 0; j < nc; ++j) k.ad[i * nc + j] = rate * fpe.vd().faces[i];
        std::fill(k.ac.begin(), k.ac.end(), 0.0);
        k.dd = dd;
        k.dc = dc;
    };
}

std::string synthetic_text(const LatchParams& truth, const SweepPlan& plan)
{
    std::ostringstream out;
    write_synthetic_sweep(out, truth, plan);
    return out.str();
}

SweepPlan small_plan()
{
    SweepPlan plan;
    plan.levels = 5;
    plan.points = 12;
    plan.edge_step = 0.25e-12;
    return plan;
}

double phi(double x) { return 0.5 * std::erfc(-x / std::sqrt(2.0)); }

// Two gate levels, off at 0 and on at vdd, with every capacitance the same, so
// C_d = c in every phase. Branch sums fall linearly to zero at vc = floor.
struct LatchSpec {
    double r = 1000.0;
    double c = 1e-15;
    double cc = 1e-15;
    double gm_track = 1e-3;
    double width_track = 1.0;
    double gm_regen = 1.2e-3;
    double width_regen = 0.25;
    double knee_regen = 30.0;
    double sum_track = 0.3e-3;
    double sum_regen = 0.3e-3;
    double floor = -10.0;  // V, far below the nodes, so the sums are nearly flat
    double slew = 10e-15;
    double lag_track = 0.0;
    double lag_regen = 0.0;
};

LatchParams spec_latch(const LatchSpec& spec)
{
    LatchParams p;
    p.vdd = 0.7;
    p.r = spec.r;
    p.vc_nominal = 0.5;
    p.lag_track = spec.lag_track;
    p.lag_regen = spec.lag_regen;
    for (int i = 0; i <= 28; ++i) p.vc_axis.push_back(0.025 * i);
    for (int i = 0; i <= 8; ++i) p.track.x_axis.push_back(-0.4 + 0.1 * i);
    p.regen.x_axis = p.track.x_axis;

    auto make_level = [&](double gate, double gm, double width, double knee, double sum, std::size_t points) {
        LatchLevel level;
        level.gate = gate;
        level.amplitude = gm * width;
        level.width = width;
        level.knee = knee;
        level.cd = spec.c;
        level.cc = spec.cc;
        for (double vc : p.vc_axis)
            level.sum_vc.push_back(sum * std::max(vc - spec.floor, 0.0) / (p.vc_nominal - spec.floor));
        level.sum_x.assign(points, sum);
        return level;
    };
    const std::size_t points = p.track.x_axis.size();
    p.track.levels = {make_level(0.0, 0.0, spec.width_track, 2.0, 0.0, points),
                      make_level(p.vdd, spec.gm_track, spec.width_track, 2.0, spec.sum_track, points)};
    p.regen.levels = {make_level(0.0, 0.0, spec.width_regen, spec.knee_regen, 0.0, points),
                      make_level(p.vdd, spec.gm_regen, spec.width_regen, spec.knee_regen, spec.sum_regen, points)};
    return p;
}

// common mode where (vdd - vc)/R = sum(vc)/2, with sum = sum_nominal (vc - floor)/(vc_nominal - floor)
double vc_settled(const LatchSpec& spec, double sum_nominal)
{
    const double k = 0.5 * sum_nominal / (0.5 - spec.floor);
    return (0.7 / spec.r + k * spec.floor) / (1.0 / spec.r + k);
}

double scale_at(const LatchSpec& spec, double vc) { return (vc - spec.floor) / (0.5 - spec.floor); }

// stable root of vd/R = s I soft(vd/W): soft(u) = u/g with g = s gm R, so u = (g^n - 1)^(1/n)
double held_swing(const LatchSpec& spec)
{
    const double g = scale_at(spec, vc_settled(spec, spec.sum_regen)) * spec.gm_regen * spec.r;
    return spec.width_regen * std::pow(std::pow(g, spec.knee_regen) - 1.0, 1.0 / spec.knee_regen);
}

}  // namespace

TEST(Fpe, PureDiffusionSpreadsAsKnownGaussian)
{
    const double dd = 2e5, dc = 5e4, t = 100e-12;
    Fpe2 fpe(Axis::uniform(-0.08, 0.08, 160), Axis::uniform(-0.04, 0.04, 40), reflecting());
    fpe.set_gaussian(0.0, 2e-3, 0.0, 1e-3);
    const double start_d = fpe.variance_vd(), start_c = fpe.variance_vc();
    EXPECT_NEAR(start_d, 4e-6, 0.01 * 4e-6);

    const FpeResult result = fpe.run(0.0, t, linear(fpe, 0.0, dd, dc));

    // variance grows by 2 D t per direction; D t alone or 4 D t would miss by 50 %
    EXPECT_NEAR(fpe.variance_vd() - start_d, 2.0 * dd * t, 0.01 * 2.0 * dd * t);
    EXPECT_NEAR(fpe.variance_vc() - start_c, 2.0 * dc * t, 0.01 * 2.0 * dc * t);
    EXPECT_NEAR(fpe.mean_vd(), 0.0, 1e-9);
    EXPECT_NEAR(result.pu, 1.0, 1e-12);

    // vd marginal against the cell masses of the Gaussian of that variance
    const double sd = std::sqrt(4e-6 + 2.0 * dd * t);
    double worst = 0.0, peak = 0.0;
    for (int i = 0; i < fpe.nd(); ++i) {
        double marginal = 0.0;
        for (int j = 0; j < fpe.nc(); ++j)
            marginal += fpe.density()[i * fpe.nc() + j] * fpe.vd().widths[i] * fpe.vc().widths[j];
        const double a = fpe.vd().faces[i] / (std::sqrt(2.0) * sd), b = fpe.vd().faces[i + 1] / (std::sqrt(2.0) * sd);
        const double expected = 0.5 * (std::erf(b) - std::erf(a));
        worst = std::max(worst, std::fabs(marginal - expected));
        peak = std::max(peak, expected);
    }
    EXPECT_LT(worst, 0.005 * peak);
}

TEST(Fpe, LinearLatchGrowsWithTimeConstantCOverGm)
{
    // regeneration on, track off: tau = C / (gm - 1/R) = 5 ps, not C / gm = 0.83 ps
    const LatchSpec spec;
    const LatchModel model(spec_latch(spec));
    const double vc = vc_settled(spec, spec.sum_regen);
    const double gm = scale_at(spec, vc) * spec.gm_regen;
    const double tau = spec.c / (gm - 1.0 / spec.r);
    const double vdd = model.params().vdd;
    for (Limiter limiter : {Limiter::mc, Limiter::minmod}) {
        FpeOptions options = reflecting();
        options.limiter = limiter;
        Fpe2 fpe(Axis::uniform(-0.1, 0.1, 400), Axis::uniform(vc - 1e-3, vc + 1e-3, 1), options);
        fpe.set_gaussian(3e-3, 1e-3, vc, 1e-3);
        const double start = fpe.mean_vd(), start_variance = fpe.variance_vd();

        const auto update = [&](double, FpeCoefficients& k, bool& changed) {
            if (!changed) return;
            for (int i = 0; i <= fpe.nd(); ++i) {
                double ad, ac;
                model.drift(0.0, fpe.vd().faces[i], vc, 0.0, vdd, 0.0, ad, ac);
                k.ad[i] = ad;
            }
            std::fill(k.ac.begin(), k.ac.end(), 0.0);
            k.dd = 0.0;
            k.dc = 1.0;
        };
        fpe.run(0.0, 2.0 * tau, update);

        const double measured = 2.0 * tau / std::log(fpe.mean_vd() / start);
        EXPECT_NEAR(measured, tau, 0.01 * tau);
        // MC sharpens the profile a little and minmod smears it, so only MC's spread is held, to 5 %
        if (limiter == Limiter::mc) {
            EXPECT_NEAR(fpe.variance_vd() / start_variance, std::exp(4.0), 0.05 * std::exp(4.0));
        }
    }

    // track: tau = C R and gain gm R
    const TrackState track = model.track_state(0.0, 0.0);
    EXPECT_NEAR(track.tau, spec.c * spec.r, 1e-3 * spec.c * spec.r);
    const double gain = scale_at(spec, vc_settled(spec, spec.sum_track)) * spec.gm_track * spec.r;
    EXPECT_NEAR(track.gain, gain, 1e-4 * gain);
}

TEST(Fpe, LinearLatchDecidesAsItsClosedForm)
{
    // The vd equation is linear, so vd(t) = e^(t/tau) (vd0 + noise): normal with mean vd0 e^(t/tau) and
    // variance e^(2t/tau) (sigma0^2 + D tau (1 - e^(-2t/tau))). Exits are final, so P(1) = Phi((mean - vdec)/sd).
    const LatchSpec spec;
    const double vc_track = vc_settled(spec, spec.sum_track), vc_regen = vc_settled(spec, spec.sum_regen);
    const double gain = scale_at(spec, vc_track) * spec.gm_track * spec.r, tau_track = spec.c * spec.r;
    const double tau = spec.c / (scale_at(spec, vc_regen) * spec.gm_regen - 1.0 / spec.r);
    const double vdec = 0.5 * held_swing(spec);

    for (double t_avail : {22e-12, 62.5e-12}) {
        LatchAssumptions assumptions;
        assumptions.t_avail = t_avail;
        const LatchModel model(spec_latch(spec), assumptions);
        const double sigma0 = assumptions.noise_in * gain;
        const double dd = sigma0 * sigma0 / tau_track;
        for (double vin : {-0.4e-3, 1e-3, 2.5e-3}) {
            const double growth = std::exp(t_avail / tau);
            const double mean = gain * vin * growth;
            const double sd = growth * std::sqrt(sigma0 * sigma0 + dd * tau * (1.0 - 1.0 / (growth * growth)));
            const double p1 = phi((mean - vdec) / sd), p0 = phi((-vdec - mean) / sd);
            const Decision d = model.solve(vin, spec.slew, 0.0);
            // partly resolved, the default grid is off by up to 2e-3
            const double tolerance = t_avail > 50e-12 ? 1e-3 : 3e-3;
            EXPECT_NEAR(d.p1, p1, tolerance) << "vin " << vin << " t_avail " << t_avail;
            EXPECT_NEAR(d.p0, p0, tolerance) << "vin " << vin << " t_avail " << t_avail;
        }
    }
}

TEST(Fpe, LatchHoldsItsClosedFormSwing)
{
    const LatchSpec spec;
    const LatchModel model(spec_latch(spec));
    EXPECT_NEAR(model.held_swing(), held_swing(spec), 1e-6);
    EXPECT_NEAR(model.decision_level(), 0.5 * held_swing(spec), 1e-6);
}

TEST(Fpe, TrackVarianceIsGainTimesInputNoise)
{
    // sums that fall with the common mode, so the track gain is s(vc) gm R with s well below one
    LatchSpec spec;
    spec.floor = 0.2;
    spec.sum_track = 1e-3;
    const LatchModel model(spec_latch(spec));
    const double vc = vc_settled(spec, spec.sum_track);
    const double gain = scale_at(spec, vc) * spec.gm_track * spec.r;
    ASSERT_LT(gain, 0.7);
    const TrackState state = model.track_state(0.0, 0.0);
    EXPECT_NEAR(state.vc, vc, 1e-6);
    EXPECT_NEAR(state.gain, gain, 1e-4 * gain);

    // the solver's stationary density in track, noise D = q^2 / C^2
    const double vin = 1e-3, vdd = model.params().vdd, q = model.noise_current();
    Fpe2 fpe(Axis::uniform(-0.008, 0.008, 320), Axis::uniform(vc - 1e-3, vc + 1e-3, 1), reflecting());
    fpe.set_gaussian(0.0, 0.2e-3, vc, 1e-3);
    const auto update = [&](double, FpeCoefficients& k, bool& changed) {
        if (!changed) return;
        for (int i = 0; i <= fpe.nd(); ++i) {
            double ad, ac;
            model.drift(vin, fpe.vd().faces[i], vc, vdd, 0.0, 0.0, ad, ac);
            k.ad[i] = ad;
        }
        std::fill(k.ac.begin(), k.ac.end(), 0.0);
        k.dd = q * q / (spec.c * spec.c);
        k.dc = 1.0;
    };
    fpe.run(0.0, 15.0 * spec.c * spec.r, update);

    const double sigma = model.assumptions().noise_in * gain;
    EXPECT_NEAR(fpe.mean_vd(), gain * vin, 0.005 * gain * vin);
    EXPECT_NEAR(fpe.variance_vd(), sigma * sigma, 0.02 * sigma * sigma);
}

TEST(Fpe, AbsorbingLevelsKeepTheImageSeries)
{
    // Pure diffusion between absorbing walls at +-L from a centred normal: by images the density is
    // sum_n (-1)^n g(x - 2nL), with g the free normal of variance s0^2 + 2Dt.
    const double half = 0.05, dd = 5e6, s0 = 4e-3;
    for (Limiter limiter : {Limiter::mc, Limiter::minmod}) {
        FpeOptions options;
        options.limiter = limiter;
        Fpe2 fpe(Axis::uniform(-half, half, 200), Axis::uniform(-1e-3, 1e-3, 1), options);
        fpe.set_gaussian(0.0, s0, 0.0, 1e-3);
        double t = 0.0;
        for (double stop : {100e-12, 300e-12, 1000e-12}) {
            const FpeResult result = fpe.run(t, stop, linear(fpe, 0.0, dd, 1.0));
            t = stop;
            const double s = std::sqrt(s0 * s0 + 2.0 * dd * t);
            double inside = 0.0;
            for (int n = -20; n <= 20; ++n)
                inside += (n % 2 == 0 ? 1.0 : -1.0)
                    * (phi((half - 2 * n * half) / s) - phi((-half - 2 * n * half) / s));
            EXPECT_NEAR(result.pu, inside, 0.002 * inside) << "t " << t;
            EXPECT_NEAR(result.p1, 0.5 * (1.0 - inside), 0.002 * (1.0 - inside)) << "t " << t;
            EXPECT_NEAR(result.p1, result.p0, 1e-12);
        }
    }
}

TEST(Fpe, AbsorbedMassIsNeverNegative)
{
    // a steep density edge driven onto a wall, where an unclamped face value goes below zero
    for (double drift : {-1e10, 1e10})
        for (double dd : {0.0, 1e5}) {
            Fpe2 fpe(Axis::uniform(-0.1, 0.1, 200), Axis::uniform(-1e-3, 1e-3, 1));
            fpe.set_gaussian(drift < 0.0 ? 0.03 : -0.03, 4e-3, 0.0, 1e-3);
            for (double stop : {1e-12, 3e-12, 10e-12}) {
                Fpe2 copy = fpe;
                const FpeResult result = copy.run(0.0, stop, [&](double, FpeCoefficients& k, bool& changed) {
                    if (!changed) return;
                    std::fill(k.ad.begin(), k.ad.end(), drift);
                    std::fill(k.ac.begin(), k.ac.end(), 0.0);
                    k.dd = dd;
                    k.dc = 1.0;
                });
                EXPECT_GE(result.p1, 0.0) << "drift " << drift << " D " << dd << " t " << stop;
                EXPECT_GE(result.p0, 0.0) << "drift " << drift << " D " << dd << " t " << stop;
            }
        }
}

TEST(Fpe, CflAboveHalfIsRefused)
{
    FpeOptions options;
    options.cfl = 0.6;
    try {
        Fpe2 fpe(Axis::uniform(-0.1, 0.1, 20), Axis::uniform(-1e-3, 1e-3, 1), options);
        FAIL() << "cfl 0.6 accepted";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("cfl must be in (0, 0.5]"), std::string::npos) << error.what();
    }
    options.cfl = 0.5;
    EXPECT_NO_THROW(Fpe2(Axis::uniform(-0.1, 0.1, 20), Axis::uniform(-1e-3, 1e-3, 1), options));
}

TEST(Fpe, GradedAxisIsFineAtZeroAndCoarseAtTheEnds)
{
    const Axis axis = Axis::graded(0.2, 128, 1e-4);
    ASSERT_EQ(axis.size(), 128);
    EXPECT_NEAR(axis.widths[64], 1e-4, 1e-9);
    EXPECT_NEAR(axis.faces.front(), -0.2, 1e-15);
    EXPECT_NEAR(axis.faces.back(), 0.2, 1e-15);
    EXPECT_GT(axis.widths.front(), 20.0 * axis.widths[64]);
    EXPECT_THROW(Axis::graded(0.2, 127, 1e-4), std::runtime_error);
}

TEST(Fpe, ProbabilitiesSumToOne)
{
    const LatchModel model(synthetic_latch(0.7, 13));
    double last = 0.0;
    for (double vin : {-2e-3, -0.5e-3, 0.0, 0.3e-3, 1.5e-3}) {
        for (double slew : {8e-12, 25e-12})
            for (double droop : {0.0, 0.03}) {
                const Decision d = model.solve(vin, slew, droop);
                EXPECT_GE(d.p1, 0.0);
                EXPECT_GE(d.p0, 0.0);
                EXPECT_GE(d.pu, 0.0);
                EXPECT_NEAR(d.p1 + d.p0 + d.pu, 1.0, 1e-6) << "vin " << vin << " slew " << slew << " droop " << droop;
            }
        const Decision d = model.solve(vin, 15e-12, 0.0);
        EXPECT_GT(d.p1, last);
        last = d.p1;
    }
    const Decision zero = model.solve(0.0, 15e-12, 0.0);
    EXPECT_NEAR(zero.p1, zero.p0, 1e-9);
}

TEST(Fpe, SwappedClockSenseFailsTheFit)
{
    // A track switch that conducts while its clock is low: the instance at gate level k
    // draws the current of level 4 - k, so the columns are relabelled in that order.
    std::string text = synthetic_text(synthetic_latch(0.7, 5), small_plan());
    const std::size_t start = text.find("block tran");
    const std::size_t header = text.find('\n', start) + 1, end = text.find('\n', header);
    std::string names = text.substr(header, end - header);
    for (int k = 0; k < 5; ++k)
        for (const char* side : {"p", "n"}) {
            const std::string from = "i(vt" + std::to_string(k) + side + ")";
            names.replace(names.find(from), from.size(), "i(vt#" + std::to_string(4 - k) + side + ")");
        }
    for (std::size_t at = names.find('#'); at != std::string::npos; at = names.find('#')) names.erase(at, 1);
    text.replace(header, end - header, names);

    // the sweep's name must not contain the words looked for, or any error would match
    std::istringstream in(text);
    const SweepFile sweep = read_sweep(in, "relabelled");
    try {
        fit_latch(sweep);
        FAIL() << "fit accepted a swapped clock";
    } catch (const std::runtime_error& error) {
        const std::string what = error.what();
        EXPECT_NE(what.find("track current falls as its clock rises"), std::string::npos) << what;
        EXPECT_NE(what.find("ckt and ckr swapped or inverted"), std::string::npos) << what;
    }
}

TEST(Fpe, GarbledSweepFailsTheReaderOrTheFit)
{
    const std::string good = synthetic_text(synthetic_latch(0.7, 5), small_plan());
    {
        std::istringstream in(good);
        EXPECT_NO_THROW(fit_latch(read_sweep(in, "good")));
    }

    // a corrupt number, a short row, a lost block and a renamed column
    const std::size_t row = good.find('\n', good.find("block tran") + 12) + 1;
    std::string corrupt = good;
    corrupt.replace(good.find(' ', row + 2) + 1, 3, "1.x");
    std::string short_row = good;
    short_row.erase(short_row.find('\n', row) - 16, 16);
    const std::string truncated = good.substr(0, good.find("block common"));
    std::string renamed = good;
    renamed.replace(renamed.find("i(vt2p)"), 7, "i(vx2p)");

    for (const std::string& text : {corrupt, short_row, truncated}) {
        std::istringstream in(text);
        EXPECT_THROW(read_sweep(in, "garbled"), std::runtime_error);
    }
    std::istringstream in(renamed);
    const SweepFile sweep = read_sweep(in, "renamed");
    EXPECT_THROW(fit_latch(sweep), std::runtime_error);
}

TEST(Fpe, MonteCarloOfTheLatchEquationsAgreesOnP1)
{
    // saturating regeneration, common-mode dependent currents and lagged switches
    LatchSpec spec;
    spec.c = 2e-15;
    spec.cc = 1.5e-15;
    spec.gm_track = 1e-3;
    spec.width_track = 0.1;
    spec.gm_regen = 3e-3;
    spec.width_regen = 0.1;
    spec.knee_regen = 3.0;
    spec.sum_track = 1e-3;
    spec.sum_regen = 1e-3;
    spec.floor = 0.2;
    spec.slew = 15e-12;
    spec.lag_track = 2e-12;
    spec.lag_regen = 3e-12;
    const LatchModel model(spec_latch(spec));
    const double vin = 0.5e-3;
    const Decision solved = model.solve(vin, spec.slew, 0.0);

    // The equations again, from the LatchSpec numbers alone: node currents, clocks through
    // their lags, and q set so that the track spread is the input noise times the track gain.
    const double vdd = 0.7, nominal = 0.5, r = spec.r;
    const double ramp = spec.slew / 0.8, start = -0.5 * ramp;
    const double vc_track = vc_settled(spec, spec.sum_track);
    const double gain = scale_at(spec, vc_track) * spec.gm_track * r, tau_track = spec.c * r;
    const double q = spec.c * model.assumptions().noise_in * gain / std::sqrt(tau_track);
    const double dd = q * q / (spec.c * spec.c), dc = q * q / (4.0 * spec.cc * spec.cc);
    const double vdec = 0.5 * held_swing(spec);
    auto lagged = [&](double t, double lag) {
        const double x = t - start;
        if (x <= 0.0) return 0.0;
        if (x <= ramp) return vdd / ramp * (x - lag * (1.0 - std::exp(-x / lag)));
        const double end = vdd / ramp * (ramp - lag * (1.0 - std::exp(-ramp / lag)));
        return vdd - (vdd - end) * std::exp(-(x - ramp) / lag);
    };
    auto soft = [](double x, double width, double knee) {
        const double u = x / width;
        return u / std::pow(1.0 + std::pow(std::fabs(u), knee), 1.0 / knee);
    };

    // Euler-Maruyama from a settled track phase 20 ps ahead of the edge
    const double t1 = model.assumptions().t_avail, dt = 25e-15;
    const int paths = 4000;
    std::mt19937_64 random(20261219);
    std::normal_distribution<double> normal;
    int ones = 0;
    for (int path = 0; path < paths; ++path) {
        double vc = vc_track;
        double vd = scale_at(spec, vc) * spec.gm_track * spec.width_track * r * soft(vin, spec.width_track, 2.0);
        for (double t = start - 20e-12; t < t1 && std::fabs(vd) < vdec; t += dt) {
            const double on_track = 1.0 - lagged(t, spec.lag_track) / vdd, on_regen = lagged(t, spec.lag_regen) / vdd;
            const double s = std::max(vc - spec.floor, 0.0) / (nominal - spec.floor);
            const double i_track = -on_track * s * spec.gm_track * spec.width_track * soft(vin, spec.width_track, 2.0);
            const double i_regen
                = -on_regen * s * spec.gm_regen * spec.width_regen * soft(vd, spec.width_regen, spec.knee_regen);
            const double sum = s * (on_track * spec.sum_track + on_regen * spec.sum_regen);
            const double ad = (-vd / r - i_track - i_regen) / spec.c;
            const double ac = ((vdd - vc) / r - 0.5 * sum) / spec.cc;
            vd += ad * dt + std::sqrt(2.0 * dd * dt) * normal(random);
            vc += ac * dt + std::sqrt(2.0 * dc * dt) * normal(random);
        }
        if (vd >= vdec) ++ones;
    }
    const double p1 = double(ones) / paths;
    const double error = std::sqrt(p1 * (1.0 - p1) / paths);
    EXPECT_GT(solved.p1, 0.6);
    EXPECT_LT(solved.p1, 0.85);
    EXPECT_NEAR(solved.p1, p1, 3.0 * error + 0.005) << "Monte Carlo " << p1 << " +- " << error;
}
