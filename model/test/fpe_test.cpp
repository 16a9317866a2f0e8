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
    // drift (gm - 1/R) / C * vd: tau = C / (gm - 1/R) = 2.5 ps, not C / gm = 1.67 ps
    const double c = 5e-15, gm = 3e-3, r = 1000.0;
    const double tau = c / (gm - 1.0 / r);
    for (Limiter limiter : {Limiter::mc, Limiter::minmod}) {
        FpeOptions options = reflecting();
        options.limiter = limiter;
        Fpe2 fpe(Axis::uniform(-0.1, 0.1, 400), Axis::uniform(-0.01, 0.01, 1), options);
        fpe.set_gaussian(3e-3, 1e-3, 0.0, 1e-3);
        const double start = fpe.mean_vd(), start_variance = fpe.variance_vd();

        fpe.run(0.0, 2.0 * tau, linear(fpe, 1.0 / tau, 0.0, 0.0));

        const double measured = 2.0 * tau / std::log(fpe.mean_vd() / start);
        EXPECT_NEAR(measured, tau, 0.01 * tau);
        // MC sharpens the profile a little and minmod smears it, so only MC's spread is held, to 5 %
        if (limiter == Limiter::mc) {
            EXPECT_NEAR(fpe.variance_vd() / start_variance, std::exp(4.0), 0.05 * std::exp(4.0));
        }
    }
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

    std::istringstream in(text);
    const SweepFile sweep = read_sweep(in, "swapped");
    try {
        fit_latch(sweep);
        FAIL() << "fit accepted a swapped clock";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("swapped"), std::string::npos) << error.what();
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

TEST(Fpe, MonteCarloOfTheSameEquationAgreesOnP1)
{
    const LatchModel model(synthetic_latch(0.7, 13));
    const double vin = 0.6e-3, slew = 15e-12, droop = 0.0;
    const Decision solved = model.solve(vin, slew, droop);

    // Euler-Maruyama on dvd = a_d dt + sqrt(2 D_d) dW, dvc = a_c dt + sqrt(2 D_c) dW'
    const TrackState start = model.track_state(vin, droop);
    const ClockEdge edge{slew, model.params().vdd - droop};
    const double vdec = model.decision_level(), q = model.noise_current();
    const double t0 = -0.5 * edge.ramp(), t1 = model.assumptions().t_avail, dt = 40e-15;
    const int paths = 2000;
    std::mt19937_64 random(20261219);
    std::normal_distribution<double> normal;
    int ones = 0;
    for (int path = 0; path < paths; ++path) {
        double vd = start.vd + start.sigma_vd * normal(random);
        double vc = start.vc + start.sigma_vc * normal(random);
        for (double t = t0; t < t1 && std::fabs(vd) < vdec; t += dt) {
            double ckt, ckr, ad, ac;
            model.gates(edge, t, ckt, ckr);
            model.drift(vin, vd, vc, ckt, ckr, droop, ad, ac);
            const double cd = model.cd(ckt, ckr), cc = model.cc(ckt, ckr);
            const double dd = q * q / (cd * cd), dc = 0.25 * q * q / (cc * cc);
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
