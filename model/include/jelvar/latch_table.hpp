// Latch decision tables: P(1), P(0) and unresolved against input, clock slew and droop
#pragma once

#include <iosfwd>
#include <string>
#include <vector>

#include "jelvar/latch.hpp"

namespace jelvar {

struct TableAxes {
    std::vector<double> vin;    // V, differential input at the sampling instant
    std::vector<double> slew;   // s, ckr 10-90 % edge time
    std::vector<double> droop;  // V, supply below nominal

    // vin in steps of the input-referred noise out to 5 sigma, denser near zero
    static TableAxes standard(double noise_in);
};

class LatchTable {
public:
    static LatchTable build(const LatchModel& model, const TableAxes& axes, const LatchGrid& grid = {});

    // Slew and droop beyond their axes are held at the nearest end. Beyond the vin axis the
    // normal quantiles of P(1) and P(0) continue on the line through the last two points.
    Decision decide(double vin, double slew, double droop) const;
    // the same, averaged over the assumed clock jitter, given the input slope at the instant (V/s)
    Decision decide(double vin, double slope, double slew, double droop) const;

    void write(std::ostream& out) const;
    static LatchTable read(std::istream& in, const std::string& name);
    void save(const std::string& path) const;
    static LatchTable load(const std::string& path);

    const TableAxes& axes() const { return axes_; }
    const std::vector<Decision>& values() const { return values_; }
    const Decision& at(std::size_t v, std::size_t s, std::size_t d) const;
    const LatchAssumptions& assumptions() const { return assumptions_; }
    double decision_level() const { return decision_level_; }
    double cpu_seconds() const { return cpu_seconds_; }

private:
    void index();

    TableAxes axes_;
    std::vector<Decision> values_;  // index (d * slews + s) * inputs + v
    std::vector<double> z1_, z0_;   // normal quantiles of p1 and p0
    LatchAssumptions assumptions_;
    double decision_level_ = 0.0;
    double cpu_seconds_ = 0.0;
};

double normal_cdf(double x);
double normal_quantile(double p);

}  // namespace jelvar
