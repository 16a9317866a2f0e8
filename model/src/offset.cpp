#include "jelvar/offset.hpp"

#include "jelvar/mismatch.hpp"

#include <algorithm>
#include <cstdlib>
#include <stdexcept>
#include <string>

namespace jelvar {

namespace {

[[noreturn]] void fail(const std::string& what)
{
    throw std::runtime_error("offset: " + what);
}

}  // namespace

Bracket ramp_bracket(const std::vector<TripDecision>& decisions)
{
    if (decisions.size() < 2)
        fail("a ramp needs two or more decisions");
    const auto high = [](const TripDecision& d) { return d.high; };
    Bracket out;
    if (std::all_of(decisions.begin(), decisions.end(), high)) {
        out.beyond = -1;
        return out;
    }
    if (std::none_of(decisions.begin(), decisions.end(), high)) {
        out.beyond = 1;
        return out;
    }
    double last_low = NAN, first_high = NAN;
    for (const auto& decision : decisions) {
        if (!decision.high) {
            last_low = decision.input_mv;
            first_high = NAN;
        } else if (std::isnan(first_high)) {
            first_high = decision.input_mv;
        }
    }
    if (std::isnan(first_high))
        fail("the decisions fall back to low at the top of the ramp");
    out.trip_mv = 0.5 * (last_low + first_high);
    out.step_mv = first_high - last_low;
    return out;
}

Bracket approximation_bracket(const std::vector<TripDecision>& decisions)
{
    if (decisions.empty())
        fail("an approximation needs decisions");
    double last_low = NAN, last_high = NAN;
    for (const auto& decision : decisions)
        (decision.high ? last_high : last_low) = decision.input_mv;
    Bracket out;
    if (std::isnan(last_low))
        out.beyond = -1;
    else if (std::isnan(last_high))
        out.beyond = 1;
    else {
        out.trip_mv = 0.5 * (last_low + last_high);
        out.step_mv = std::abs(last_high - last_low);
    }
    return out;
}

double Polyline::at(double value) const
{
    if (x.size() < 2 || x.size() != y.size())
        fail("a polyline needs two or more points");
    std::size_t k = 1;
    while (k + 1 < x.size() && value > x[k])
        ++k;
    return y[k - 1] + (value - x[k - 1]) * (y[k] - y[k - 1]) / (x[k] - x[k - 1]);
}

Polyline Polyline::through(std::vector<std::pair<double, double>> points)
{
    if (points.size() < 2)
        fail("a polyline needs two or more points");
    std::sort(points.begin(), points.end());
    Polyline line;
    for (const auto& [x, y] : points) {
        if (!std::isfinite(x) || !std::isfinite(y))
            fail("a polyline point is not finite");
        if (!line.x.empty() && !(x > line.x.back()))
            fail("two polyline points at " + std::to_string(x));
        line.x.push_back(x);
        line.y.push_back(y);
    }
    return line;
}

double TripCurve::at(double difference) const
{
    return difference < 0.0 ? -negative.at(-difference) : positive.at(difference);
}

double SlicerDac::dac_current(int code) const
{
    if (code < -dac_full_scale_code || code > dac_full_scale_code)
        fail("code " + std::to_string(code) + " outside -255..255");
    const std::size_t side = code < 0;
    double amps = 0.0;
    for (int j = 0; j < 8; ++j)
        if ((std::abs(code) >> j) & 1)
            amps += bit_a[side][std::size_t(j)];
    return amps;
}

double SlicerDac::difference(int code) const
{
    return code == 0 ? difference_at_zero : mirror[code < 0].at(dac_current(code));
}

double SlicerDac::inl_lsb(std::size_t side) const
{
    const int sign = side ? -1 : 1;
    const double lsb = dac_current(sign * dac_full_scale_code) / dac_full_scale_code;
    if (!(lsb > 0.0))
        fail("the DAC's full scale carries no current");
    double worst = 0.0;
    for (int m = 0; m <= dac_full_scale_code; ++m)
        worst = std::max(worst, std::abs(dac_current(sign * m) - m * lsb) / lsb);
    return worst;
}

SlicerDac read_slicer_dac(const std::vector<SlicerPoint>& points, const std::vector<int>& codes)
{
    const std::size_t n = codes.size();
    if (points.size() != 1 + 2 * n)
        fail("expected " + std::to_string(1 + 2 * n) + " operating points, got " +
             std::to_string(points.size()));
    const auto index = [&](int code) {
        const auto found = std::find(codes.begin(), codes.end(), code);
        if (found == codes.end())
            fail("no operating point at code " + std::to_string(code));
        return std::size_t(found - codes.begin());
    };

    SlicerDac dac;
    const SlicerPoint& zero = points[0];
    dac.difference_at_zero = zero.offset_difference();
    for (std::size_t side = 0; side < 2; ++side) {
        const auto at_code = [&](int code) -> const SlicerPoint& { return points[1 + side * n + index(code)]; };
        for (std::size_t j = 0; j < 7; ++j)
            dac.bit_a[side][j] = at_code(127).bit_a[j];
        dac.bit_a[side][7] = at_code(128).bit_a[7];
        for (std::size_t j = 0; j < 8; ++j)
            if (!(dac.bit_a[side][j] > 0.0))
                fail("bit " + std::to_string(j) + " gives no current");

        std::vector<std::pair<double, double>> mirror{{0.0, zero.offset_difference()}};
        for (const int code : codes)
            mirror.push_back({dac.dac_current(side ? -code : code), at_code(code).offset_difference()});
        dac.mirror[side] = Polyline::through(mirror);

        const double pin = side ? at_code(127).dac_n : at_code(127).dac_p;
        if (!(pin > 0.0))
            fail("code 127 drives no current into its pin");
        dac.superposition_pct =
            std::max(dac.superposition_pct, 100.0 * std::abs(dac.dac_current(side ? -127 : 127) - pin) / pin);
    }
    return dac;
}

DacCurve dac_curve(const SlicerDac& dac, const TripCurve& mapping)
{
    DacCurve curve;
    const double zero = mapping.at(dac.difference(0));
    for (int code = -dac_full_scale_code; code <= dac_full_scale_code; ++code) {
        curve.codes.push_back(code);
        curve.trip_mv.push_back(mapping.at(dac.difference(code)) - zero);
    }
    return curve;
}

double checked_raw_sigma_mv(const std::vector<double>& raw_mv, double device_sigma_mv)
{
    if (raw_mv.size() < 2)
        throw std::runtime_error("raw sigma: " + std::to_string(raw_mv.size()) +
                                 " raw trip points, fewer than two");
    const double sigma = sample_sigma(raw_mv);
    if (!(sigma >= device_sigma_mv))
        throw std::runtime_error("raw sigma: the raw trip points spread by " + std::to_string(sigma) +
                                 " mV, less than the " + std::to_string(device_sigma_mv) +
                                 " mV drawn for each device, so the draws did not reach the pairs");
    return sigma;
}

}  // namespace jelvar
