// Noise-aware CML latch: branch current functions, node SDE and its Fokker-Planck solution
#pragma once

#include <vector>

#include "jelvar/fpe.hpp"

namespace jelvar {

// One branch (track or regeneration pair) at one switch gate voltage. The differential
// current i1 - i2 is scale(vc) * (-amplitude * soft(x)) + gds * vd, with
// soft(x) = (x / width) / (1 + |x / width|^knee)^(1 / knee) and x = vin for the track pair,
// x = vd for the regeneration pair. The sum i1 + i2 is tabulated against vc and against x.
struct LatchLevel {
    double gate = 0.0;       // V
    double amplitude = 0.0;  // A
    double width = 0.1;      // V
    double knee = 2.0;
    double gds = 0.0;        // S
    double cd = 0.0;         // F, differential-mode node capacitance of the instance
    double cc = 0.0;         // F, common-mode node capacitance of the instance
    std::vector<double> sum_vc;  // A, on LatchParams::vc_axis at x = 0, vd = 0
    std::vector<double> sum_x;   // A, on LatchBranch::x_axis at vc_nominal
};

struct LatchBranch {
    std::vector<double> x_axis;      // V, ascending
    std::vector<LatchLevel> levels;  // ascending gate, level 0 is the switch off
};

struct LatchParams {
    double vdd = 0.7;         // V, supply of the sweep
    double r = 0.0;           // ohm, load per side
    double vc_nominal = 0.0;  // V, output common mode of the differential sweeps
    double vcm_in = 0.45;     // V, input common mode of the sweeps
    double lag_track = 0.0;   // s, first-order lag between ckt and the track branch
    double lag_regen = 0.0;   // s, first-order lag between ckr and the regeneration branch
    std::vector<double> vc_axis;
    LatchBranch track;
    LatchBranch regen;
};

// what the model assumes rather than measures
struct LatchAssumptions {
    double noise_in = 1e-3;          // V rms, input-referred, in track
    double jitter = 300e-15;         // s rms, clock
    double t_avail = 62.5e-12;       // s, from the ckr crossing to the slave's decision
    double decision_fraction = 0.5;  // decision level over the held differential swing
};

struct LatchGrid {
    int nd = 128;                  // vd cells, even
    int nc = 10;                   // vc cells
    double centre_fraction = 0.15; // centre vd cell over the initial vd spread
    double cfl = 0.5;
    Limiter limiter = Limiter::mc;
    double mass_floor = 1e-15;
};

struct Decision {
    double p1 = 0.0;
    double p0 = 0.0;
    double pu = 0.0;
};

// complementary rail-to-rail clocks, linear edges crossing at t = 0, as a switch sees
// them through a first-order lag
struct ClockEdge {
    double slew = 15e-12;   // s, 10-90 %
    double high = 0.7;      // V, clock high level (the drooped supply)
    double ramp() const { return slew / 0.8; }
    double ckt(double t, double lag = 0.0) const;
    double ckr(double t, double lag = 0.0) const;
};

struct TrackState {
    double vd = 0.0, vc = 0.0;           // V
    double sigma_vd = 0.0, sigma_vc = 0.0;
    double gain = 0.0;                   // vd per vin
    double tau = 0.0;                    // s
};

class LatchModel {
public:
    LatchModel(LatchParams params, LatchAssumptions assumptions = {});

    const LatchParams& params() const { return params_; }
    const LatchAssumptions& assumptions() const { return assumptions_; }

    // differential (first) and sum (second) of a branch at a gate voltage
    void track(double gate, double vin, double vd, double vc, double& diff, double& sum) const;
    void regen(double gate, double vd, double vc, double& diff, double& sum) const;
    double cd(double ckt, double ckr) const;
    double cc(double ckt, double ckr) const;

    // branch gate voltages at time t of an edge
    void gates(const ClockEdge& edge, double t, double& ckt, double& ckr) const;

    // C_d dvd/dt = -vd/R - dI_track - dI_regen
    // C_c dvc/dt = (vdd - droop - vc)/R - (I_track + I_regen)/2
    void drift(double vin, double vd, double vc, double ckt, double ckr, double droop,
               double& ad, double& ac) const;
    // node noise current density q: D_d = q^2 / C_d^2, D_c = q^2 / (4 C_c^2)
    double noise_current() const { return q_; }

    TrackState track_state(double vin, double droop) const;
    double held_swing() const { return held_; }
    double decision_level() const { return assumptions_.decision_fraction * held_; }
    // common-mode range that the density can reach through the edge
    void vc_range(double vin, double slew, double droop, double& lo, double& hi) const;
    // noise-free vd and vc at the given times, from the track state at the start of the edge
    void trajectory(double vin, double slew, double droop, const std::vector<double>& times,
                    std::vector<double>& vd, std::vector<double>& vc) const;

    Decision solve(double vin, double slew, double droop, const LatchGrid& grid = {}) const;
    FpeResult solve_detail(double vin, double slew, double droop, const LatchGrid& grid) const;

private:
    void branch(const LatchBranch& which, double gate, double x, double vd, double vc, double& diff,
                double& sum) const;
    double capacitance(double LatchLevel::*which, double ckt, double ckr) const;
    double vc_equilibrium(double vin, double vd, double ckt, double ckr, double droop) const;

    LatchParams params_;
    LatchAssumptions assumptions_;
    std::vector<double> gates_;
    double q_ = 0.0;
    double held_ = 0.0;
};

// differential and sum current of one branch at gate level k
double level_diff(const LatchParams& params, const LatchBranch& branch, int k, double x, double vd, double vc);
double level_sum(const LatchParams& params, const LatchBranch& branch, int k, double x, double vc);

double soft_clip(double x, double width, double knee);
// linear interpolation, held flat beyond the ends
double interpolate(const std::vector<double>& axis, const std::vector<double>& values, double x);
// lower index and weight of x among ascending gates, held at the ends
void bracket(const std::vector<double>& axis, double x, int& k, double& w);

// a plausible latch made up for testing the chain before sweeps exist
LatchParams synthetic_latch(double vdd, int levels);

}  // namespace jelvar
