#include "jelvar/linksim.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <stdexcept>

#include "jelvar/prbs.hpp"

using namespace jelvar;

namespace {

std::vector<int> msb_stream(std::vector<int> levels)
{
    std::vector<int> bits;
    for (int level : levels)
        bits.push_back(level > 0 ? 1 : 0);
    return bits;
}

std::vector<int> prbs13q_levels(std::size_t count)
{
    Prbs13q generator;
    std::vector<int> levels;
    for (std::size_t i = 0; i < count; ++i)
        levels.push_back(generator.next());
    return levels;
}

// positions where b[n] != b[n-1] ^ b[n-2] ^ b[n-12] ^ b[n-13]
std::size_t prbs13_misses(const std::vector<int>& bits)
{
    std::size_t misses = 0;
    for (std::size_t n = 13; n < bits.size(); ++n)
        misses += bits[n] != (bits[n - 1] ^ bits[n - 2] ^ bits[n - 12] ^ bits[n - 13]);
    return misses;
}

// own pseudo-random levels, so that every alignment is distinct
std::vector<int> test_pattern()
{
    std::vector<int> pattern;
    unsigned state = 4321;
    for (int i = 0; i < 127; ++i) {
        state = state * 1103515245u + 12345u;
        pattern.push_back(2 * int((state >> 16) % 4) - 3);
    }
    return pattern;
}

// demux words of a stream of levels, packed in the given alignment
std::pair<BankBits, BankBits> pack_levels(const std::vector<int>& pattern, int cycles,
                                          const Packing& packing)
{
    BankBits a, b;
    std::size_t i = 0;
    for (int n = 0; n < cycles; ++n) {
        DemuxWords words;
        for (int t = 0; t < 8; ++t, ++i) {
            const int symbol = level_symbol(pattern[i % pattern.size()]);
            int bank = 0, q = 0;
            packing.slot(t, bank, q);
            std::uint16_t& word = bank == 0 ? words.da : words.db;
            for (int k = 0; k < 3; ++k)
                if (symbol > k)
                    word |= std::uint16_t(1u << (4 * k + q));
        }
        append_words(words, a, b);
    }
    return {a, b};
}

FrequencyResponse flat_response(double gain)
{
    FrequencyResponse response;
    for (int n = 1; n <= 1024; ++n) {
        response.f.push_back(62.5e6 * n);
        response.h.push_back(gain);
    }
    return response;
}

// ones per slicer with the line at 0 V and the given trip offsets
std::array<double, 6> ones_fraction(const std::array<double, 6>& offset_mv, const std::array<int, 6>& codes,
                                    int cycles, std::uint64_t seed)
{
    static const LatchTable table = closed_form_latch(1e-3, 0.05);
    LinkConfig config;
    config.response = flat_response(0.25);
    config.compression = linear_compression(1.0);
    config.phase_index = 16;
    config.source = Source::none;
    config.dac = same_dac(DacCurve::linear(255.0));
    config.offset_mv = offset_mv;
    config.seed = seed;
    LinkSim link(config, table);
    link.set_codes(codes);
    std::array<double, 6> ones{};
    for (int n = 0; n < cycles; ++n) {
        const DemuxWords words = link.cycle();
        for (int k = 0; k < 3; ++k)
            for (int q = 0; q < 4; ++q) {
                ones[k] += (words.da >> (4 * k + q)) & 1;
                ones[3 + k] += (words.db >> (4 * k + q)) & 1;
            }
    }
    for (double& count : ones)
        count /= 4.0 * cycles;
    return ones;
}

}  // namespace

// DAC curve and code word

TEST(LinkSim, DacCurveInterpolatesBetweenProbes)
{
    const DacCurve dac{{-255, -72, 72, 255}, {-300.0, -80.0, 90.0, 310.0}};
    EXPECT_DOUBLE_EQ(dac.trip_at(0), 5.0);
    EXPECT_DOUBLE_EQ(dac.trip_at(255), 310.0);
    EXPECT_DOUBLE_EQ(dac.trip_at(-72), -80.0);
    EXPECT_NEAR(dac.trip_at(100), 90.0 + 28.0 / 183.0 * 220.0, 1e-12);
    EXPECT_DOUBLE_EQ(DacCurve::linear(300.0).trip_at(51), 60.0);
    EXPECT_DOUBLE_EQ(DacCurve::linear(300.0).trip_at(-51), -60.0);
}

TEST(LinkSim, DacCurveTakesAProbeNearTheTarget)
{
    const DacCurve dac{{-255, -72, 72, 255}, {-300.0, -80.0, 90.0, 310.0}};
    const DacCurve near = dac.with_probe(120, 140.0);
    EXPECT_EQ(near.codes, (std::vector<int>{-255, -72, 72, 120, 255}));
    EXPECT_DOUBLE_EQ(near.trip_at(120), 140.0);
    EXPECT_NEAR(near.trip_at(96), 115.0, 1e-12);
    EXPECT_DOUBLE_EQ(near.trip_at(0), 5.0);
    // a probe at an existing code replaces its trip point
    const DacCurve moved = dac.with_probe(-72, -85.0);
    EXPECT_EQ(moved.codes.size(), 4u);
    EXPECT_DOUBLE_EQ(moved.trip_at(-72), -85.0);
}

TEST(LinkSim, DacCurveRejectsBadInput)
{
    const DacCurve dac = DacCurve::linear(300.0);
    EXPECT_THROW(dac.trip_at(256), std::runtime_error);
    EXPECT_THROW(dac.trip_at(-256), std::runtime_error);
    EXPECT_THROW((DacCurve{{0, 0}, {1.0, 2.0}}.trip_at(0)), std::runtime_error);
    EXPECT_THROW((DacCurve{{0}, {1.0}}.trip_at(0)), std::runtime_error);
}

TEST(LinkSim, DacWordIsSignAndMagnitude)
{
    // slicer 0 at -5, slicer 5 at +200
    const std::uint64_t word = 0x105ull | (200ull << 45);
    const auto codes = unpack_dac_codes(word);
    EXPECT_EQ(codes[0], -5);
    EXPECT_EQ(codes[5], 200);
    for (int s = 1; s < 5; ++s)
        EXPECT_EQ(codes[s], 0);
    EXPECT_EQ(pack_dac_codes(codes), word);
    const std::array<int, 6> all{-255, 255, -1, 1, 0, -128};
    EXPECT_EQ(unpack_dac_codes(pack_dac_codes(all)), all);
    EXPECT_THROW(pack_dac_codes({256, 0, 0, 0, 0, 0}), std::runtime_error);
}

// PRBS13Q

TEST(LinkSim, Prbs13IsMaximalLength)
{
    Prbs13 generator;
    std::vector<int> bits;
    for (int i = 0; i < 2 * 8191; ++i)
        bits.push_back(generator.next());
    int ones = 0;
    for (int i = 0; i < 8191; ++i)
        ones += bits[i];
    EXPECT_EQ(ones, 4096);
    std::set<unsigned> windows;
    for (int i = 0; i < 8191; ++i) {
        unsigned window = 0;
        for (int j = 0; j < 13; ++j)
            window = (window << 1) | unsigned(bits[i + j]);
        windows.insert(window);
    }
    EXPECT_EQ(windows.size(), 8191u);
    EXPECT_EQ(prbs13_misses(bits), 0u);
    EXPECT_THROW(Prbs13(0), std::runtime_error);
    EXPECT_THROW(Prbs13(0x2000), std::runtime_error);
}

TEST(LinkSim, Prbs13qFirstSymbolsFromAllOnes)
{
    // bits 0 1 1 0 1 1 0 1 by hand from the register, paired MSB first and Gray coded
    const auto levels = prbs13q_levels(4);
    EXPECT_EQ(levels, (std::vector<int>{-1, 3, 1, -1}));
}

TEST(LinkSim, Prbs13qMsbStreamIsPrbs13)
{
    const auto levels = prbs13q_levels(2 * 8191);
    const auto msb = msb_stream(levels);
    EXPECT_EQ(prbs13_misses(msb), 0u);
    for (int i = 0; i < 8191; ++i)
        ASSERT_EQ(levels[i], levels[i + 8191]);

    // one symbol with its MSB flipped
    auto garbled = levels;
    garbled[500] = -garbled[500];
    EXPECT_GT(prbs13_misses(msb_stream(garbled)), 0u);

    // the PRBS7-based pattern is no PRBS13
    std::vector<int> prbs7;
    for (int i = 0; i < 200; ++i)
        prbs7.push_back(prbs7_pam4()[i % 127]);
    EXPECT_GT(prbs13_misses(msb_stream(prbs7)), 0u);
}

TEST(LinkSim, TransmitterSendsZeroWhileIdle)
{
    Transmitter sent(Source::prbs13q);
    Prbs13q reference;
    EXPECT_EQ(sent.next(), reference.next());
    sent.set_idle(true);
    EXPECT_EQ(sent.next(), 0);
    reference.next();
    sent.set_idle(false);
    EXPECT_EQ(sent.next(), reference.next());

    Transmitter data(Source::prbs7, true);
    data.set_idle(true);
    EXPECT_EQ(data.next(), prbs7_pam4()[0]);
    Transmitter none(Source::none);
    EXPECT_EQ(none.next(), 0);
}

// Packing

TEST(LinkSim, PackingMatchesTheLaneDecode)
{
    const auto pattern = test_pattern();
    for (BankOrder order : {BankOrder::a_first, BankOrder::b_first})
        for (int phase = 0; phase < 4; ++phase) {
            const Packing packing{order, phase};
            const auto [a, b] = pack_levels(pattern, 40, packing);
            const Comparison found = compare_pattern(a, b, pattern);
            EXPECT_EQ(found.alignment.order, order);
            EXPECT_EQ(found.alignment.word_phase, phase);
            EXPECT_EQ(found.symbol_errors, 0u);
            EXPECT_EQ(found.symbols_compared, 320u);
            EXPECT_EQ(interleave(a, b, order, phase)[0], pattern[0]);
        }
}

TEST(LinkSim, PackingWithBanksSwappedIsFoundSwapped)
{
    const auto pattern = test_pattern();
    const auto [a, b] = pack_levels(pattern, 40, {BankOrder::a_first, 2});
    const Comparison swapped = compare_pattern(b, a, pattern);
    EXPECT_EQ(swapped.alignment.order, BankOrder::b_first);
    EXPECT_EQ(swapped.symbol_errors, 0u);

    // one slicer's bits garbled
    BankBits garbled = a;
    for (auto& q : garbled[1])
        q[0] ^= 1;
    EXPECT_GT(compare_pattern(garbled, b, pattern).symbol_errors, 0u);
    Packing bad{BankOrder::a_first, 4};
    int bank = 0, q = 0;
    EXPECT_THROW(bad.slot(0, bank, q), std::runtime_error);
    EXPECT_THROW(Packing{}.slot(8, bank, q), std::runtime_error);
}

// Channel

TEST(LinkSim, FlatChannelGivesTheLevelAtMidSymbol)
{
    const ChannelTaps taps = channel_taps(flat_response(0.5), 16, LinkTiming{62.5e-12, 15e-12, 32});
    EXPECT_EQ(taps.cursor, 0u);
    EXPECT_NEAR(taps.volts[0], 0.5, 0.01);
    EXPECT_NEAR(taps.slope[0] * 62.5e-12, 0.0, 0.05);
    // mid-edge: 0.5 V over the 15 ps ramp, with ripple from the 64 GHz band edge
    const ChannelTaps edge = channel_taps(flat_response(0.5), 4, LinkTiming{62.5e-12, 15e-12, 32});
    EXPECT_NEAR(edge.slope[0], 0.5 / 15e-12, 0.2 * 0.5 / 15e-12);
    ChannelStream stream(taps, linear_compression(1.0), 0.1);
    double volts = 0.0, slope = 0.0;
    ASSERT_TRUE(stream.push(3, volts, slope));
    EXPECT_NEAR(volts, 0.15, 0.003);
    ASSERT_TRUE(stream.push(-1, volts, slope));
    EXPECT_NEAR(volts, -0.05, 0.003);
    EXPECT_THROW(stream.push(4, volts, slope), std::runtime_error);
    EXPECT_THROW(channel_taps(flat_response(0.5), 32), std::runtime_error);
    EXPECT_THROW(ChannelStream(taps, linear_compression(1.0), 0.0), std::runtime_error);
}

TEST(LinkSim, StreamAgreesWithTheLinkEye)
{
    const FrequencyResponse response = reference_chain();
    const LinkTiming timing{62.5e-12, 15e-12 / 0.8, 32};
    const auto pattern = prbs7_pam4();
    const double volts_per_level = 0.8 / 3;
    const auto eyes = link_eye(response, linear_compression(1.0), pattern, volts_per_level, timing);
    for (std::size_t phase : {4u, 12u, 20u}) {
        ChannelStream stream(channel_taps(response, phase, timing, 127), linear_compression(1.0),
                             volts_per_level);
        std::array<double, 4> sum{}, count{};
        std::size_t decided = 0;
        for (std::size_t i = 0; i < 4 * pattern.size(); ++i) {
            double volts = 0.0, slope = 0.0;
            if (!stream.push(pattern[i % pattern.size()], volts, slope))
                continue;
            // after two periods every tap holds the pattern
            if (i >= 2 * pattern.size()) {
                const int level = pattern[decided % pattern.size()];
                sum[level_symbol(level)] += 1e3 * volts;
                count[level_symbol(level)] += 1;
            }
            ++decided;
        }
        for (int level = 0; level < 4; ++level)
            EXPECT_NEAR(sum[level] / count[level], eyes[phase].mean_mv[level], 0.05) << phase;
    }
}

// Decisions

TEST(LinkSim, DrawOrderAndUnresolvedCoin)
{
    const Decision decision{0.6, 0.3, 0.1};
    bool unresolved = false;
    EXPECT_EQ(draw(decision, 0.59, unresolved), 1);
    EXPECT_FALSE(unresolved);
    EXPECT_EQ(draw(decision, 0.71, unresolved), 0);
    EXPECT_FALSE(unresolved);
    EXPECT_EQ(draw(decision, 0.62, unresolved), 1);
    EXPECT_TRUE(unresolved);
    EXPECT_EQ(draw(decision, 0.66, unresolved), 0);
    EXPECT_TRUE(unresolved);
}

TEST(LinkSim, ShortcutGivesTheLookupsOutcome)
{
    const LatchTable table = closed_form_latch(1e-3, 1e-3);
    const double max_slope = 2e10;
    const SlicerDraw slicer(table, 15e-12, 0.0, max_slope);
    EXPECT_GT(slicer.sure_p(), 0.99);
    Random random(7);
    int shortcut = 0;
    for (int i = 0; i < 200000; ++i) {
        const double vin = 0.08 * (random.uniform() - 0.5);
        const double slope = max_slope * (2.0 * random.uniform() - 1.0);
        // u near its ends, where the outcome turns on the tails
        double u = random.uniform();
        if (i % 2)
            u = i % 4 == 1 ? 1e-9 * u : 1.0 - 1e-9 * u;
        bool fast_unresolved = false, slow_unresolved = false;
        const int fast = slicer(vin, slope, u, fast_unresolved);
        const int slow = draw(table.decide(vin, slope, 15e-12, 0.0), u, slow_unresolved);
        ASSERT_EQ(fast, slow) << vin << " " << slope << " " << u;
        ASSERT_EQ(fast_unresolved, slow_unresolved);
        shortcut += std::fabs(vin) >= slicer.sure_volts();
    }
    EXPECT_GT(shortcut, 50000);
}

TEST(LinkSim, DecisionStatisticsFollowTheTable)
{
    // slicer s sees 0 V less its trip point, offset_mv[s] with code 0
    const std::array<double, 6> offset_mv{-1.0, 0.5, 0.0, 2.0, -0.25, 1.0};
    const int cycles = 25000;
    const auto ones = ones_fraction(offset_mv, {}, cycles, 11);
    const LatchTable table = closed_form_latch(1e-3, 0.05);
    for (int s = 0; s < 6; ++s) {
        const Decision d = table.decide(-1e-3 * offset_mv[s], 0.0, 15e-12, 0.0);
        const double expected = d.p1 + 0.5 * d.pu;
        // five binomial sigmas of 4 * cycles draws
        const double bound = 5.0 * std::sqrt(expected * (1.0 - expected) / (4.0 * cycles));
        EXPECT_NEAR(ones[s], expected, bound) << "slicer " << s;
    }
    // closed form at +1 mV: (1 - pu) Phi(1) + pu / 2 with pu = 0.05 exp(-1/2)
    const double pu = 0.05 * std::exp(-0.5);
    EXPECT_NEAR(ones[0], (1.0 - pu) * normal_cdf(1.0) + 0.5 * pu, 0.006);
}

TEST(LinkSim, FrontNoiseIsCommonToABank)
{
    const LatchTable quiet = closed_form_latch(1e-4, 0.0);
    LinkConfig config;
    config.response = flat_response(0.25);
    config.compression = linear_compression(1.0);
    config.phase_index = 16;
    config.source = Source::none;
    config.front_noise = 2e-3;
    config.offset_mv = {-1.0, -1.0, 0.0, 0.0, 0.0, 0.0};
    LinkSim link(config, quiet);
    const int cycles = 20000;
    double ones = 0, same_bank = 0, across = 0;
    for (int n = 0; n < cycles; ++n) {
        const DemuxWords words = link.cycle();
        for (int q = 0; q < 4; ++q) {
            const int lower = (words.da >> q) & 1, middle = (words.da >> (4 + q)) & 1;
            const int other = (words.db >> q) & 1;
            ones += lower;
            same_bank += lower == middle;
            across += lower == other;
        }
    }
    const double draws = 4.0 * cycles;
    // +1 mV against 2 mV of front noise and 0.1 mV of latch noise
    const double expected = normal_cdf(1.0 / std::hypot(2.0, 0.1));
    EXPECT_NEAR(ones / draws, expected, 5.0 * std::sqrt(expected * (1 - expected) / draws));
    EXPECT_GT(same_bank / draws, 0.97);
    // bank B's lower slicer sits at its trip point, so it agrees half the time if its noise is its own
    EXPECT_NEAR(across / draws, 0.5, 0.01);
}

TEST(LinkSim, PositiveCodeRaisesTheTripPoint)
{
    const auto ones = ones_fraction({}, {10, -10, 0, 3, -3, 0}, 2000, 3);
    EXPECT_LT(ones[0], 1e-3);
    EXPECT_GT(ones[1], 1.0 - 1e-3);
    EXPECT_NEAR(ones[2], 0.5, 0.05);
    EXPECT_LT(ones[3], 0.01);
    EXPECT_GT(ones[4], 0.99);
}

TEST(LinkSim, ClosedFormLatchRejectsBadParameters)
{
    EXPECT_THROW(closed_form_latch(0.0, 0.01), std::runtime_error);
    EXPECT_THROW(closed_form_latch(1e-3, 1.0), std::runtime_error);
    const LatchTable table = closed_form_latch(1e-3, 0.0);
    EXPECT_NEAR(table.decide(1e-3, 15e-12, 0.0).p1, normal_cdf(1.0), 1e-6);
    EXPECT_NEAR(table.decide(-2e-3, 15e-12, 0.0).p1, normal_cdf(-2.0), 1e-6);
    const LatchTable blurred = closed_form_latch(1e-3, 0.05);
    EXPECT_NEAR(blurred.decide(1e-3, 15e-12, 0.0).pu, 0.05 * std::exp(-0.5), 1e-6);
    EXPECT_NEAR(blurred.decide(-2e-3, 15e-12, 0.0).pu, 0.05 * std::exp(-2.0), 1e-6);
}

// Trace

TEST(LinkSim, TraceIsWrittenAsCsv)
{
    const std::string path = testing::TempDir() + "linksim_trace.csv";
    write_trace_csv(path, {{1.5, {1, -2, 3, -4, 5, -6}, 0}, {2.0, {0, 0, 0, 0, 0, 0}, 1}});
    std::ifstream in(path);
    std::string header, first, second;
    std::getline(in, header);
    std::getline(in, first);
    std::getline(in, second);
    EXPECT_EQ(header, "time_ns,code0,code1,code2,code3,code4,code5,status");
    EXPECT_EQ(first, "1.5,1,-2,3,-4,5,-6,0");
    EXPECT_EQ(second, "2,0,0,0,0,0,0,1");
    std::remove(path.c_str());
    EXPECT_THROW(write_trace_csv("/nonexistent/dir/trace.csv", {}), std::runtime_error);
}
