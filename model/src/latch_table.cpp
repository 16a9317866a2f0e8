#include "jelvar/latch_table.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <ctime>
#include <fstream>
#include <iomanip>
#include <sstream>
#include <stdexcept>

namespace jelvar {

namespace {

[[noreturn]] void fail(int line, const std::string& what)
{
    throw std::runtime_error("model/src/latch_table.cpp:" + std::to_string(line) + ": " + what);
}

[[noreturn]] void bad_input(const std::string& name, int line, const std::string& what)
{
    throw std::runtime_error(name + ":" + std::to_string(line) + ": " + what);
}

void check_axis(const std::vector<double>& axis, const char* what)
{
    if (axis.empty()) fail(__LINE__, std::string(what) + " axis is empty");
    for (std::size_t i = 1; i < axis.size(); ++i)
        if (!(axis[i] > axis[i - 1])) fail(__LINE__, std::string(what) + " axis is not ascending");
}

// lower index and weight; beyond the ends the weight is held at 0 or 1 unless extending,
// and a single-point axis always gives (0, 0)
void locate(const std::vector<double>& axis, double x, std::size_t& k, double& w, bool extend = false)
{
    if (axis.size() == 1) { k = 0; w = 0.0; return; }
    if (x <= axis.front()) k = 0;
    else if (x >= axis.back()) k = axis.size() - 2;
    else k = static_cast<std::size_t>(std::upper_bound(axis.begin(), axis.end(), x) - axis.begin()) - 1;
    w = (x - axis[k]) / (axis[k + 1] - axis[k]);
    if (!extend) w = std::clamp(w, 0.0, 1.0);
}

// probabilities are interpolated as normal quantiles so that the tails stay straight
double probit(double p) { return normal_quantile(std::clamp(p, 1e-300, 1.0 - 1e-16)); }

}  // namespace

double normal_cdf(double x) { return 0.5 * std::erfc(-x / std::sqrt(2.0)); }

// Acklam's rational approximation, then one Halley step on erfc
double normal_quantile(double p)
{
    if (!(p > 0.0 && p < 1.0)) fail(__LINE__, "normal quantile needs 0 < p < 1");
    static const double a[] = {-3.969683028665376e+01, 2.209460984245205e+02, -2.759285104469687e+02,
                               1.383577518672690e+02, -3.066479806614716e+01, 2.506628277459239e+00};
    static const double b[] = {-5.447609879822406e+01, 1.615858368580409e+02, -1.556989798598866e+02,
                               6.680131188771972e+01, -1.328068155288572e+01};
    static const double c[] = {-7.784894002430293e-03, -3.223964580411365e-01, -2.400758277161838e+00,
                               -2.549732539343734e+00, 4.374664141464968e+00, 2.938163982698783e+00};
    static const double d[] = {7.784695709041462e-03, 3.224671290700398e-01, 2.445134137142996e+00,
                               3.754408661907416e+00};
    const double low = 0.02425;
    double x;
    if (p < low) {
        const double q = std::sqrt(-2.0 * std::log(p));
        x = (((((c[0] * q + c[1]) * q + c[2]) * q + c[3]) * q + c[4]) * q + c[5])
            / ((((d[0] * q + d[1]) * q + d[2]) * q + d[3]) * q + 1.0);
    } else if (p <= 1.0 - low) {
        const double q = p - 0.5, r = q * q;
        x = (((((a[0] * r + a[1]) * r + a[2]) * r + a[3]) * r + a[4]) * r + a[5]) * q
            / (((((b[0] * r + b[1]) * r + b[2]) * r + b[3]) * r + b[4]) * r + 1.0);
    } else {
        const double q = std::sqrt(-2.0 * std::log1p(-p));
        x = -(((((c[0] * q + c[1]) * q + c[2]) * q + c[3]) * q + c[4]) * q + c[5])
            / ((((d[0] * q + d[1]) * q + d[2]) * q + d[3]) * q + 1.0);
    }
    const double e = normal_cdf(x) - p;
    const double u = e * std::sqrt(2.0 * M_PI) * std::exp(0.5 * x * x);
    return x - u / (1.0 + 0.5 * x * u);
}

TableAxes TableAxes::standard(double noise_in)
{
    TableAxes axes;
    const double steps[] = {0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0};
    for (auto it = std::rbegin(steps); it != std::rend(steps); ++it) axes.vin.push_back(-*it * noise_in);
    axes.vin.push_back(0.0);
    for (double s : steps) axes.vin.push_back(s * noise_in);
    axes.slew = {8e-12, 15e-12, 25e-12};
    axes.droop = {0.0, 0.02, 0.04};
    return axes;
}

LatchTable LatchTable::build(const LatchModel& model, const TableAxes& axes, const LatchGrid& grid)
{
    check_axis(axes.vin, "vin");
    check_axis(axes.slew, "slew");
    check_axis(axes.droop, "droop");
    LatchTable table;
    table.axes_ = axes;
    table.assumptions_ = model.assumptions();
    table.decision_level_ = model.decision_level();
    const std::clock_t start = std::clock();
    for (double droop : axes.droop)
        for (double slew : axes.slew)
            for (double vin : axes.vin) table.values_.push_back(model.solve(vin, slew, droop, grid));
    table.cpu_seconds_ = double(std::clock() - start) / CLOCKS_PER_SEC;
    table.index();
    return table;
}

void LatchTable::index()
{
    z1_.clear();
    z0_.clear();
    for (const Decision& d : values_) {
        z1_.push_back(probit(d.p1));
        z0_.push_back(probit(d.p0));
    }
}

const Decision& LatchTable::at(std::size_t v, std::size_t s, std::size_t d) const
{
    return values_.at((d * axes_.slew.size() + s) * axes_.vin.size() + v);
}

Decision LatchTable::decide(double vin, double slew, double droop) const
{
    std::size_t kv, ks, kd;
    double wv, ws, wd;
    locate(axes_.vin, vin, kv, wv, true);
    locate(axes_.slew, slew, ks, ws);
    locate(axes_.droop, droop, kd, wd);
    double z1 = 0.0, z0 = 0.0;
    std::array<double, 2> pu_node{};
    for (int cv = 0; cv < 2; ++cv)
        for (int cs = 0; cs < 2; ++cs)
            for (int cd = 0; cd < 2; ++cd) {
                const double w = (cs ? ws : 1.0 - ws) * (cd ? wd : 1.0 - wd);
                if (w == 0.0 || kv + cv >= axes_.vin.size()) continue;
                const std::size_t at = ((kd + cd) * axes_.slew.size() + ks + cs) * axes_.vin.size() + kv + cv;
                z1 += w * (cv ? wv : 1.0 - wv) * z1_[at];
                z0 += w * (cv ? wv : 1.0 - wv) * z0_[at];
                pu_node[cv] += w * std::max(values_[at].pu, 0.0);
            }

    // unresolved share between the nodes, and beyond the axis falling geometrically
    // by the ratio of the last two nodes, because a held end value would leave a floor
    // of unresolved decisions at any input
    double pu = (1.0 - std::clamp(wv, 0.0, 1.0)) * pu_node[0] + std::clamp(wv, 0.0, 1.0) * pu_node[1];
    const auto decay = [](double outer, double inner, double steps) {
        return inner > outer && outer > 0.0 ? outer * std::pow(outer / inner, steps) : outer;
    };
    if (wv > 1.0)
        pu = decay(pu_node[1], pu_node[0], wv - 1.0);
    else if (wv < 0.0)
        pu = decay(pu_node[0], pu_node[1], -wv);
    Decision result{normal_cdf(z1), normal_cdf(z0), pu};
    const double sum = result.p1 + result.p0 + result.pu;
    result.p1 /= sum;
    result.p0 /= sum;
    result.pu /= sum;
    return result;
}

// A normal sampling-time error adds a normal input error of jitter * slope. Along vin the
// quantile of P(1) is a straight line z = a + b vin, so the average of P(1) over that error is
// again a normal cdf, of z / sqrt(1 + (b * spread)^2), and the same holds for P(0). The line is
// taken at the query, so the tails stay exact where a quadrature would have to reach far out.
Decision LatchTable::decide(double vin, double slope, double slew, double droop) const
{
    const double spread = assumptions_.jitter * std::fabs(slope);
    const Decision centre = decide(vin, slew, droop);
    if (spread == 0.0) return centre;
    const double step = 0.25 * assumptions_.noise_in;
    const Decision below = decide(vin - step, slew, droop), above = decide(vin + step, slew, droop);
    const double b1 = (probit(above.p1) - probit(below.p1)) / (2.0 * step);
    const double b0 = (probit(above.p0) - probit(below.p0)) / (2.0 * step);
    Decision result{normal_cdf(probit(centre.p1) / std::sqrt(1.0 + b1 * b1 * spread * spread)),
                    normal_cdf(probit(centre.p0) / std::sqrt(1.0 + b0 * b0 * spread * spread)), centre.pu};
    const double sum = result.p1 + result.p0 + result.pu;
    result.p1 /= sum;
    result.p0 /= sum;
    result.pu /= sum;
    return result;
}

void LatchTable::write(std::ostream& out) const
{
    auto axis = [&](const char* name, const std::vector<double>& values) {
        out << name << ' ' << values.size();
        for (double x : values) out << ' ' << x;
        out << '\n';
    };
    out << std::setprecision(17);
    out << "latch_tables 1\n";
    out << "noise_in " << assumptions_.noise_in << '\n';
    out << "jitter " << assumptions_.jitter << '\n';
    out << "t_avail " << assumptions_.t_avail << '\n';
    out << "decision_fraction " << assumptions_.decision_fraction << '\n';
    out << "decision_level " << decision_level_ << '\n';
    axis("vin", axes_.vin);
    axis("slew", axes_.slew);
    axis("droop", axes_.droop);
    out << "rows droop slew vin p1 p0 pu\n";
    for (std::size_t d = 0; d < axes_.droop.size(); ++d)
        for (std::size_t s = 0; s < axes_.slew.size(); ++s)
            for (std::size_t v = 0; v < axes_.vin.size(); ++v) {
                const Decision& x = at(v, s, d);
                out << axes_.droop[d] << ' ' << axes_.slew[s] << ' ' << axes_.vin[v] << ' ' << x.p1 << ' '
                    << x.p0 << ' ' << x.pu << '\n';
            }
}

LatchTable LatchTable::read(std::istream& in, const std::string& name)
{
    LatchTable table;
    int line = 0;
    std::string text;
    auto next = [&](const char* key) {
        if (!std::getline(in, text)) bad_input(name, line + 1, std::string("file ends before '") + key + "'");
        ++line;
        std::istringstream words(text);
        std::string word;
        words >> word;
        if (word != key) bad_input(name, line, std::string("expected '") + key + "', found '" + word + "'");
        return words.str().substr(std::min(words.str().size(), word.size()));
    };
    auto scalar = [&](const char* key) {
        std::istringstream words(next(key));
        double x;
        std::string rest;
        if (!(words >> x) || (words >> rest)) bad_input(name, line, std::string("'") + key + "' needs one number");
        return x;
    };
    auto axis = [&](const char* key) {
        std::istringstream words(next(key));
        long count;
        if (!(words >> count) || count < 1) bad_input(name, line, std::string("'") + key + "' needs a count");
        std::vector<double> values(count);
        for (double& x : values)
            if (!(words >> x)) bad_input(name, line, std::string("'") + key + "' has fewer values than its count");
        std::string rest;
        if (words >> rest) bad_input(name, line, std::string("'") + key + "' has more values than its count");
        for (std::size_t i = 1; i < values.size(); ++i)
            if (!(values[i] > values[i - 1])) bad_input(name, line, std::string("'") + key + "' is not ascending");
        return values;
    };

    if (scalar("latch_tables") != 1.0) bad_input(name, line, "unknown table version");
    table.assumptions_.noise_in = scalar("noise_in");
    table.assumptions_.jitter = scalar("jitter");
    table.assumptions_.t_avail = scalar("t_avail");
    table.assumptions_.decision_fraction = scalar("decision_fraction");
    table.decision_level_ = scalar("decision_level");
    table.axes_.vin = axis("vin");
    table.axes_.slew = axis("slew");
    table.axes_.droop = axis("droop");
    next("rows");

    for (double droop : table.axes_.droop)
        for (double slew : table.axes_.slew)
            for (double vin : table.axes_.vin) {
                if (!std::getline(in, text)) bad_input(name, line + 1, "file ends inside the rows");
                ++line;
                std::istringstream words(text);
                double d, s, v;
                Decision x;
                std::string rest;
                if (!(words >> d >> s >> v >> x.p1 >> x.p0 >> x.pu) || (words >> rest))
                    bad_input(name, line, "a row needs exactly six numbers");
                if (d != droop || s != slew || v != vin) bad_input(name, line, "row is out of axis order");
                if (!(x.p1 >= 0.0 && x.p0 >= 0.0 && x.pu >= 0.0) || std::fabs(x.p1 + x.p0 + x.pu - 1.0) > 1e-6)
                    bad_input(name, line, "probabilities must be non-negative and sum to one");
                table.values_.push_back(x);
            }
    if (std::getline(in, text) && text.find_first_not_of(" \t\r") != std::string::npos)
        bad_input(name, line + 1, "unexpected text after the rows");
    table.index();
    return table;
}

void LatchTable::save(const std::string& path) const
{
    std::ofstream out(path);
    if (!out) fail(__LINE__, "cannot write " + path);
    write(out);
    if (!out) fail(__LINE__, "write failed on " + path);
}

LatchTable LatchTable::load(const std::string& path)
{
    std::ifstream in(path);
    if (!in) fail(__LINE__, "cannot read " + path);
    return read(in, path);
}

}  // namespace jelvar
