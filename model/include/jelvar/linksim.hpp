// Bit-by-bit link: transmitter, channel taps, latch-table slicers and demux packing
#pragma once

#include <array>
#include <cstddef>
#include <cstdint>
#include <string>
#include <vector>

#include "jelvar/decode.hpp"
#include "jelvar/latch_table.hpp"
#include "jelvar/link.hpp"
#include "jelvar/wave.hpp"

namespace jelvar {

constexpr int dac_full_scale_code = 255;

// Trip point against DAC code: trip_mv at ascending probe codes, straight lines between them.
// Throws on a code outside the probes.
struct DacCurve {
    std::vector<int> codes;
    std::vector<double> trip_mv;

    double trip_at(int code) const;

    // straight line through zero, full_scale_mv at code 255
    static DacCurve linear(double full_scale_mv);
    // a copy with one more probe, or with the trip point of that probe replaced
    DacCurve with_probe(int code, double trip) const;
};

inline std::array<DacCurve, 6> same_dac(const DacCurve& curve)
{
    return {curve, curve, curve, curve, curve, curve};
}

// six signed codes (slicer s = 3 * bank + k) from the logic's dac_code word:
// bit 9s+8 the sign (1 negative), [9s+7:9s] the magnitude
std::array<int, 6> unpack_dac_codes(std::uint64_t word);
std::uint64_t pack_dac_codes(const std::array<int, 6>& codes);

// PRBS13, x^13 + x^12 + x^2 + x + 1, Fibonacci register like prbs7_bits:
// b = s[12] ^ s[11] ^ s[1] ^ s[0], s shifted left with b entering at s[0].
class Prbs13 {
public:
    explicit Prbs13(unsigned seed = 0x1fff);
    int next();

private:
    unsigned state_;
};

// PRBS13Q: pairs of PRBS13 bits, MSB first, Gray-coded as pam4_gray; period 8191 symbols
class Prbs13q {
public:
    explicit Prbs13q(unsigned seed = 0x1fff) : bits_(seed) {}
    int next();

private:
    Prbs13 bits_;
};

enum class Source { prbs13q, prbs7, none };

// Transmitter level per symbol; sends 0 while idle, unless told to ignore idle
class Transmitter {
public:
    Transmitter(Source source, bool ignore_idle = false);
    void set_idle(bool idle) { idle_ = idle && !ignore_idle_; }
    int next();

private:
    Source source_;
    bool ignore_idle_;
    bool idle_ = false;
    Prbs13q prbs13q_;
    std::vector<int> pattern_;
    std::size_t index_ = 0;
};

// Sampled pulse response at one phase: the slicer input of symbol i is
// sum over latency L of a[i + cursor - L] * volts[L], with the cursor at the
// pulse's largest sample at that phase, as link_eye picks it.
struct ChannelTaps {
    std::size_t cursor = 0;
    std::vector<double> volts;       // V per unit amplitude
    std::vector<double> slope;       // V/s per unit amplitude, at the same instant
};

ChannelTaps channel_taps(const FrequencyResponse& response, std::size_t phase_index,
                         const LinkTiming& timing = {}, std::size_t symbols = 64);

// Streaming superposition: level in, slicer input and its slope out, cursor symbols later
class ChannelStream {
public:
    ChannelStream(ChannelTaps taps, const Compression& compression, double volts_per_level);
    // largest slope that any sequence of levels can give
    double max_slope() const;
    // pushes the next sent level; returns false until the first decided symbol is out
    bool push(int level, double& volts, double& slope);
    std::size_t latency() const { return taps_.cursor; }

private:
    ChannelTaps taps_;
    std::array<double, 7> amplitude_{};   // compressed level, index level + 3
    std::vector<double> history_;         // ring of sent amplitudes
    std::size_t head_ = 0;
    std::size_t sent_ = 0;
};

// Bank and demux output of symbol t = 0..7 of a 2 GHz cycle, as interleave reads them
struct Packing {
    BankOrder order = BankOrder::a_first;
    int word_phase = 0;
    void slot(int t, int& bank, int& q) const;
};

struct DemuxWords {
    std::uint16_t da = 0;
    std::uint16_t db = 0;
};

// adds one cycle's words to the bank bits that decode.cpp reads
void append_words(const DemuxWords& words, BankBits& bank_a, BankBits& bank_b);

// xoshiro256**, seeded by splitmix64
class Random {
public:
    explicit Random(std::uint64_t seed);
    std::uint64_t next();
    double uniform();  // [0, 1)
    double normal();   // standard normal, Box-Muller

private:
    std::uint64_t s_[4];
    double spare_ = 0.0;
    bool has_spare_ = false;
};

// One draw against a decision: u below p1 gives 1, u from 1 - p0 up gives 0, and the
// unresolved band between them a fair coin, taken from where u falls in it.
int draw(const Decision& decision, double u, bool& unresolved);

// Decisions from the table at one clock slew and droop. When the input is at least
// sure_volts() from the trip point and the slope at most max_slope, and u lies inside
// sure_p() from its own end, the outcome is taken without the lookup. The table's
// probability there is at least sure_p(), so the outcome equals the lookup's.
class SlicerDraw {
public:
    SlicerDraw(const LatchTable& table, double slew, double droop, double max_slope);
    int operator()(double vin, double slope, double u, bool& unresolved) const;
    double sure_volts() const { return sure_volts_; }
    double sure_p() const { return sure_p_; }

private:
    const LatchTable& table_;
    double slew_, droop_, max_slope_;
    double sure_volts_ = 0.0, sure_p_ = 0.0;
};

struct LinkConfig {
    FrequencyResponse response;        // termination, channel and CTLE at the boost
    Compression compression;
    std::size_t phase_index = 0;       // of timing.steps_per_ui, from the start of the sent symbol
    LinkTiming timing;
    double volts_per_level = 0.8 / 3;  // open-circuit volts of one PAM4 step
    double clock_slew = 15e-12;        // s, ckr 10-90 %
    double droop = 0.0;                // V, supply below nominal
    double front_noise = 0.0;          // V rms ahead of the slicers, common to a bank's three
    std::array<DacCurve, 6> dac = same_dac(DacCurve::linear(300.0));
    std::array<double, 6> offset_mv{}; // added to each slicer's trip point
    Packing packing;
    Source source = Source::prbs13q;
    bool ignore_idle = false;
    std::uint64_t seed = 1;
};

// The link without the logic: eight symbols per call, packed into the demux words
class LinkSim {
public:
    LinkSim(const LinkConfig& config, const LatchTable& table);

    void set_codes(const std::array<int, 6>& codes);
    void set_idle(bool idle) { transmitter_.set_idle(idle); }
    DemuxWords cycle();

    const std::array<int, 6>& codes() const { return codes_; }
    double trip_mv(int slicer) const { return 1e3 * trip_v_[slicer]; }
    std::uint64_t symbols() const { return symbols_; }
    std::uint64_t decisions() const { return decisions_; }
    std::uint64_t unresolved() const { return unresolved_; }

private:
    LinkConfig config_;
    const LatchTable& table_;
    Transmitter transmitter_;
    ChannelStream channel_;
    SlicerDraw slicer_;
    Random random_;
    std::array<int, 6> codes_{};
    std::array<double, 6> trip_v_{};
    std::uint64_t symbols_ = 0, decisions_ = 0, unresolved_ = 0;
};

// Response from the transmitter's open-circuit voltage to the slicer inputs without ngspice:
// the channel of the default plan into the termination (s21 / 2), the mid-taps (1 / 2), then a
// CTLE of unit DC gain with one zero and a double pole. Grid 62.5 MHz to 64 GHz.
FrequencyResponse reference_chain(double ctle_zero_hz = 2.5e9, double ctle_pole_hz = 10e9);

// Closed-form latch as a table: P(1) = (1 - pu) Phi(vin / noise_in),
// pu = unresolved_peak exp(-vin^2 / (2 noise_in^2)), flat in slew and droop
LatchTable closed_form_latch(double noise_in, double unresolved_peak, double jitter = 300e-15);

// Training trace: one row per sample of the codes and status
struct TraceRow {
    double time_ns = 0.0;
    std::array<int, 6> codes{};
    int status = 0;
};

struct TrainingResult {
    int status = 0;              // the logic's train_status at the end
    bool done = false;           // train_done seen before the cap
    double train_time_us = 0.0;  // to a passing check, else the cap
    std::array<int, 6> codes{};
    std::array<double, 6> trip_mv{};  // trip points at the end, offsets included
    std::uint64_t symbols = 0;
    std::vector<TraceRow> trace;
};

void write_trace_csv(const std::string& path, const std::vector<TraceRow>& trace);

}  // namespace jelvar
