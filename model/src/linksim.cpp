#include "jelvar/linksim.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <fstream>
#include <iomanip>
#include <sstream>
#include <stdexcept>

#include "jelvar/channel.hpp"
#include "jelvar/prbs.hpp"

namespace jelvar {

namespace {

[[noreturn]] void fail(const std::string& what)
{
    throw std::runtime_error("linksim: " + what);
}

}  // namespace

// DAC curve

double DacCurve::trip_at(int code) const
{
    if (codes.size() < 2 || codes.size() != trip_mv.size())
        fail("DAC curve needs two or more probes with a trip point each");
    if (code < codes.front() || code > codes.back())
        fail("code " + std::to_string(code) + " outside the DAC curve's probes " +
             std::to_string(codes.front()) + " to " + std::to_string(codes.back()));
    std::size_t k = 1;
    while (k + 1 < codes.size() && code > codes[k])
        ++k;
    if (!(codes[k] > codes[k - 1]))
        fail("DAC curve probes are not ascending");
    const double w = double(code - codes[k - 1]) / double(codes[k] - codes[k - 1]);
    return trip_mv[k - 1] + w * (trip_mv[k] - trip_mv[k - 1]);
}

DacCurve DacCurve::with_probe(int code, double trip) const
{
    DacCurve curve = *this;
    const auto at = std::lower_bound(curve.codes.begin(), curve.codes.end(), code);
    const auto index = at - curve.codes.begin();
    if (at != curve.codes.end() && *at == code) {
        curve.trip_mv[std::size_t(index)] = trip;
    } else {
        curve.codes.insert(at, code);
        curve.trip_mv.insert(curve.trip_mv.begin() + index, trip);
    }
    return curve;
}

DacCurve DacCurve::linear(double full_scale_mv)
{
    return DacCurve{{-dac_full_scale_code, dac_full_scale_code}, {-full_scale_mv, full_scale_mv}};
}

std::array<int, 6> unpack_dac_codes(std::uint64_t word)
{
    std::array<int, 6> codes{};
    for (int s = 0; s < 6; ++s) {
        const unsigned field = unsigned(word >> (9 * s)) & 0x1ffu;
        const int magnitude = int(field & 0xffu);
        codes[s] = field & 0x100u ? -magnitude : magnitude;
    }
    return codes;
}

std::uint64_t pack_dac_codes(const std::array<int, 6>& codes)
{
    std::uint64_t word = 0;
    for (int s = 0; s < 6; ++s) {
        if (codes[s] < -dac_full_scale_code || codes[s] > dac_full_scale_code)
            fail("code " + std::to_string(codes[s]) + " outside -255..255");
        const std::uint64_t field = (codes[s] < 0 ? 0x100u : 0u) | unsigned(std::abs(codes[s]));
        word |= field << (9 * s);
    }
    return word;
}

// PRBS13 and PRBS13Q

Prbs13::Prbs13(unsigned seed) : state_(seed)
{
    if (seed == 0 || seed > 0x1fff)
        fail("PRBS13 seed must be 1 to 0x1fff, got " + std::to_string(seed));
}

int Prbs13::next()
{
    const unsigned bit = ((state_ >> 12) ^ (state_ >> 11) ^ (state_ >> 1) ^ state_) & 1u;
    state_ = ((state_ << 1) | bit) & 0x1fffu;
    return int(bit);
}

int Prbs13q::next()
{
    const int msb = bits_.next();
    return pam4_gray(msb, bits_.next());
}

Transmitter::Transmitter(Source source, bool ignore_idle)
    : source_(source), ignore_idle_(ignore_idle)
{
    if (source == Source::prbs7)
        pattern_ = prbs7_pam4();
}

int Transmitter::next()
{
    switch (source_) {
    case Source::prbs13q: {
        // the generator runs on while idle, like a transmitter that keeps its clock
        const int level = prbs13q_.next();
        return idle_ ? 0 : level;
    }
    case Source::prbs7: {
        const int level = pattern_[index_];
        index_ = (index_ + 1) % pattern_.size();
        return idle_ ? 0 : level;
    }
    case Source::none:
        return 0;
    }
    return 0;
}

// Channel

ChannelTaps channel_taps(const FrequencyResponse& response, std::size_t phase_index,
                         const LinkTiming& timing, std::size_t symbols)
{
    const std::size_t steps = std::size_t(timing.steps_per_ui);
    if (phase_index >= steps)
        fail("phase index " + std::to_string(phase_index) + " outside 0.." +
             std::to_string(steps - 1));
    const auto pulse = pulse_response(response, symbols, timing);
    const std::size_t m = pulse.size();
    const double dt = timing.ui_s / double(steps);

    ChannelTaps taps;
    for (std::size_t latency = 1; latency < symbols; ++latency)
        if (pulse[latency * steps + phase_index] > pulse[taps.cursor * steps + phase_index])
            taps.cursor = latency;

    for (std::size_t latency = 0; latency < symbols; ++latency) {
        const std::size_t n = latency * steps + phase_index;
        taps.volts.push_back(pulse[n]);
        taps.slope.push_back((pulse[(n + 1) % m] - pulse[(n + m - 1) % m]) / (2 * dt));
    }

    // drop the tail below 1e-6 of the cursor, in volts and in volts per UI of slope
    const double floor = 1e-6 * std::fabs(taps.volts[taps.cursor]);
    std::size_t keep = taps.volts.size();
    while (keep > taps.cursor + 1 && std::fabs(taps.volts[keep - 1]) < floor &&
           std::fabs(taps.slope[keep - 1]) * timing.ui_s < floor)
        --keep;
    taps.volts.resize(keep);
    taps.slope.resize(keep);
    return taps;
}

ChannelStream::ChannelStream(ChannelTaps taps, const Compression& compression, double volts_per_level)
    : taps_(std::move(taps))
{
    if (taps_.volts.empty() || taps_.volts.size() != taps_.slope.size() ||
        taps_.cursor >= taps_.volts.size())
        fail("channel taps are empty or their cursor lies outside them");
    if (!(volts_per_level > 0.0))
        fail("volts per level must be positive");
    for (int level = -3; level <= 3; ++level)
        amplitude_[level + 3] = compress(compression, level * volts_per_level);
    history_.assign(taps_.volts.size(), 0.0);
}

bool ChannelStream::push(int level, double& volts, double& slope)
{
    if (level < -3 || level > 3)
        fail("level " + std::to_string(level) + " outside -3..3");
    const std::size_t n = history_.size();
    head_ = (head_ + 1) % n;
    history_[head_] = amplitude_[level + 3];
    ++sent_;

    // y = sum over L of a[newest - L] volts[L]
    volts = 0.0;
    slope = 0.0;
    std::size_t at = head_;
    for (std::size_t latency = 0; latency < n; ++latency) {
        volts += history_[at] * taps_.volts[latency];
        slope += history_[at] * taps_.slope[latency];
        at = at == 0 ? n - 1 : at - 1;
    }
    return sent_ > taps_.cursor;
}

double ChannelStream::max_slope() const
{
    const double largest = *std::max_element(amplitude_.begin(), amplitude_.end(),
                                             [](double a, double b) { return std::fabs(a) < std::fabs(b); });
    double sum = 0.0;
    for (double tap : taps_.slope)
        sum += std::fabs(tap);
    return std::fabs(largest) * sum;
}

// Packing

void Packing::slot(int t, int& bank, int& q) const
{
    if (t < 0 || t > 7)
        fail("symbol " + std::to_string(t) + " of a cycle outside 0..7");
    if (word_phase < 0 || word_phase > 3)
        fail("word phase " + std::to_string(word_phase) + " outside 0..3");
    const bool first = t % 2 == 0;
    bank = (first == (order == BankOrder::a_first)) ? 0 : 1;
    q = (word_phase + t / 2) % 4;
}

void append_words(const DemuxWords& words, BankBits& bank_a, BankBits& bank_b)
{
    for (int k = 0; k < 3; ++k) {
        std::array<int, 4> a{}, b{};
        for (int j = 0; j < 4; ++j) {
            a[j] = (words.da >> (4 * k + j)) & 1;
            b[j] = (words.db >> (4 * k + j)) & 1;
        }
        bank_a[k].push_back(a);
        bank_b[k].push_back(b);
    }
}

// Random draws

Random::Random(std::uint64_t seed)
{
    for (auto& word : s_) {
        seed += 0x9e3779b97f4a7c15ull;
        std::uint64_t z = seed;
        z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ull;
        z = (z ^ (z >> 27)) * 0x94d049bb133111ebull;
        word = z ^ (z >> 31);
    }
}

std::uint64_t Random::next()
{
    const auto rotl = [](std::uint64_t x, int k) { return (x << k) | (x >> (64 - k)); };
    const std::uint64_t result = rotl(s_[1] * 5, 7) * 9;
    const std::uint64_t t = s_[1] << 17;
    s_[2] ^= s_[0];
    s_[3] ^= s_[1];
    s_[1] ^= s_[2];
    s_[0] ^= s_[3];
    s_[2] ^= t;
    s_[3] = rotl(s_[3], 45);
    return result;
}

double Random::uniform()
{
    return double(next() >> 11) * 0x1.0p-53;
}

double Random::normal()
{
    if (has_spare_) {
        has_spare_ = false;
        return spare_;
    }
    const double radius = std::sqrt(-2.0 * std::log(1.0 - uniform()));
    const double angle = 2.0 * 3.14159265358979323846 * uniform();
    spare_ = radius * std::sin(angle);
    has_spare_ = true;
    return radius * std::cos(angle);
}

int draw(const Decision& decision, double u, bool& unresolved)
{
    unresolved = false;
    if (u < decision.p1)
        return 1;
    if (u >= 1.0 - decision.p0)
        return 0;
    // An unresolved master hands the slave a difference far below the slave's own offset
    // and noise, so the slave and the converter settle either way with equal odds.
    unresolved = true;
    const double band = std::max(1.0 - decision.p0 - decision.p1, 1e-300);
    return (u - decision.p1) / band < 0.5 ? 1 : 0;
}

SlicerDraw::SlicerDraw(const LatchTable& table, double slew, double droop, double max_slope)
    : table_(table), slew_(slew), droop_(droop), max_slope_(max_slope)
{
    const LatchAssumptions& assumed = table.assumptions();
    const double spread = std::hypot(assumed.noise_in, assumed.jitter * max_slope);
    sure_volts_ = std::max(table.axes().vin.back(), 4.0 * spread);

    // the smallest probability of the input's own side over the region, which a sane table
    // reaches at its inner corner; sample the region and keep the smallest to stay safe
    sure_p_ = 1.0;
    for (double scale : {1.0, 1.5, 2.0, 4.0, 16.0})
        for (double slope_scale : {0.0, 0.5, 1.0}) {
            const double slope = slope_scale * max_slope;
            sure_p_ = std::min(sure_p_, table.decide(scale * sure_volts_, slope, slew, droop).p1);
            sure_p_ = std::min(sure_p_, table.decide(-scale * sure_volts_, slope, slew, droop).p0);
        }
    if (table.decide(sure_volts_, max_slope, slew, droop).p1 > sure_p_ ||
        table.decide(-sure_volts_, max_slope, slew, droop).p0 > sure_p_)
        sure_p_ = 0.0;
}

int SlicerDraw::operator()(double vin, double slope, double u, bool& unresolved) const
{
    if (std::fabs(slope) <= max_slope_) {
        if (vin >= sure_volts_ && u < sure_p_) {
            unresolved = false;
            return 1;
        }
        if (vin <= -sure_volts_ && u >= 1.0 - sure_p_) {
            unresolved = false;
            return 0;
        }
    }
    return draw(table_.decide(vin, slope, slew_, droop_), u, unresolved);
}

// Link

LinkSim::LinkSim(const LinkConfig& config, const LatchTable& table)
    : config_(config),
      table_(table),
      transmitter_(config.source, config.ignore_idle),
      channel_(channel_taps(config.response, config.phase_index, config.timing),
               config.compression, config.volts_per_level),
      slicer_(table, config.clock_slew, config.droop, channel_.max_slope()),
      random_(config.seed)
{
    set_codes(codes_);
}

void LinkSim::set_codes(const std::array<int, 6>& codes)
{
    for (int s = 0; s < 6; ++s)
        trip_v_[s] = 1e-3 * (config_.dac[s].trip_at(codes[s]) + config_.offset_mv[s]);
    codes_ = codes;
}

DemuxWords LinkSim::cycle()
{
    DemuxWords words;
    for (int t = 0; t < 8; ++t) {
        double volts = 0.0, slope = 0.0;
        while (!channel_.push(transmitter_.next(), volts, slope)) {
        }
        if (config_.front_noise > 0.0)
            volts += config_.front_noise * random_.normal();
        ++symbols_;

        int bank = 0, q = 0;
        config_.packing.slot(t, bank, q);
        std::uint16_t& word = bank == 0 ? words.da : words.db;
        for (int k = 0; k < 3; ++k) {
            bool unresolved = false;
            if (slicer_(volts - trip_v_[3 * bank + k], slope, random_.uniform(), unresolved))
                word |= std::uint16_t(1u << (4 * k + q));
            unresolved_ += unresolved;
            ++decisions_;
        }
    }
    return words;
}

// Reference chain

FrequencyResponse reference_chain(double ctle_zero_hz, double ctle_pole_hz)
{
    const jelvar::Channel channel = fit_channel();
    FrequencyResponse response;
    for (int n = 1; n <= 1024; ++n) {
        const double f = 62.5e6 * n;
        const std::complex<double> zero(1.0, f / ctle_zero_hz), pole(1.0, f / ctle_pole_hz);
        response.f.push_back(f);
        response.h.push_back(0.25 * s21(channel, f) * zero / (pole * pole));
    }
    return response;
}

// Closed-form latch

LatchTable closed_form_latch(double noise_in, double unresolved_peak, double jitter)
{
    if (!(noise_in > 0.0) || !(unresolved_peak >= 0.0 && unresolved_peak < 1.0))
        fail("closed-form latch needs positive noise and an unresolved peak in [0, 1)");
    const TableAxes axes = TableAxes::standard(noise_in);
    std::ostringstream text;
    text << std::setprecision(17);
    text << "latch_tables 1\nnoise_in " << noise_in << "\njitter " << jitter
         << "\nt_avail 6.25e-11\ndecision_fraction 0.5\ndecision_level 0.1\n";
    const auto axis = [&](const char* name, const std::vector<double>& values) {
        text << name << ' ' << values.size();
        for (double x : values)
            text << ' ' << x;
        text << '\n';
    };
    axis("vin", axes.vin);
    axis("slew", axes.slew);
    axis("droop", axes.droop);
    text << "rows droop slew vin p1 p0 pu\n";
    for (double droop : axes.droop)
        for (double slew : axes.slew)
            for (double vin : axes.vin) {
                const double x = vin / noise_in;
                const double pu = unresolved_peak * std::exp(-0.5 * x * x);
                const double p1 = (1.0 - pu) * normal_cdf(x);
                const double p0 = (1.0 - pu) * normal_cdf(-x);
                text << droop << ' ' << slew << ' ' << vin << ' ' << p1 << ' ' << p0 << ' ' << pu
                     << '\n';
            }
    std::istringstream in(text.str());
    return LatchTable::read(in, "closed-form latch");
}

void write_trace_csv(const std::string& path, const std::vector<TraceRow>& trace)
{
    std::ofstream out(path);
    if (!out)
        fail("cannot write " + path);
    out << "time_ns,code0,code1,code2,code3,code4,code5,status\n";
    for (const auto& row : trace) {
        out << row.time_ns;
        for (int code : row.codes)
            out << ',' << code;
        out << ',' << row.status << '\n';
    }
    if (!out)
        fail("write failed on " + path);
}

}  // namespace jelvar
