// Fokker-Planck solver in two coordinates (vd, vc) by the Kurganov-Tadmor central scheme
#pragma once

#include <functional>
#include <vector>

namespace jelvar {

// finite-volume cells along one coordinate
struct Axis {
    std::vector<double> faces;    // n + 1
    std::vector<double> centres;  // n
    std::vector<double> widths;   // n

    int size() const { return static_cast<int>(centres.size()); }
    double min_width() const;

    static Axis uniform(double lo, double hi, int n);
    // Symmetric about zero, faces at half * sinh(beta u) / sinh(beta) with u uniform in
    // [-1, 1]; beta is chosen so that the centre cells are dx_centre wide.
    static Axis graded(double half, int n, double dx_centre);
};

enum class Limiter { minmod, mc };

struct FpeOptions {
    double cfl = 0.5;           // at most 0.5, which keeps the density positive
    Limiter limiter = Limiter::mc;
    bool absorbing_vd = true;   // reflecting when false
    double mass_floor = 0.0;    // stop once the mass left in the domain falls below this
};

// drift at the faces and diffusion, for the current instant
struct FpeCoefficients {
    std::vector<double> ad;  // vd faces, index i * nc + j, i = 0..nd
    std::vector<double> ac;  // vc faces, index i * (nc + 1) + j, j = 0..nc
    double dd = 0.0;
    double dc = 0.0;
};

struct FpeResult {
    double p1 = 0.0;   // left through vd = +vdec
    double p0 = 0.0;   // left through vd = -vdec
    double pu = 0.0;   // still inside
    long steps = 0;
    double t = 0.0;
};

class Fpe2 {
public:
    Fpe2(Axis vd, Axis vc, FpeOptions options = {});

    const Axis& vd() const { return vd_; }
    const Axis& vc() const { return vc_; }
    int nd() const { return vd_.size(); }
    int nc() const { return vc_.size(); }

    // Cell averages of a normal density; the mass beyond the vd ends counts as already
    // decided and the mass beyond the vc ends is folded into the end cells.
    void set_gaussian(double mean_d, double sigma_d, double mean_c, double sigma_c);

    const std::vector<double>& density() const { return p_; }
    double mass() const;
    double mean_vd() const;
    double variance_vd() const;
    double mean_vc() const;
    double variance_vc() const;

    // update(t, coefficients) fills the drift and diffusion at time t; `changed` may be
    // left false when nothing moved since the last call, so the step bound is reused.
    using Update = std::function<void(double t, FpeCoefficients& coefficients, bool& changed)>;
    FpeResult run(double t0, double t1, const Update& update);

private:
    void slopes_vd();
    void slopes_vc();
    double step_bound(const FpeCoefficients& k) const;
    void step(const FpeCoefficients& k, double dt);

    Axis vd_, vc_;
    FpeOptions options_;
    std::vector<double> p_, sd_, sc_, flux_d_, flux_c_;
    std::vector<double> kd_, kc_;  // diffusion geometry factor per cell
    double high_ = 0.0, low_ = 0.0;
};

}  // namespace jelvar
