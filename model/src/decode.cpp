#include "jelvar/decode.hpp"

#include <algorithm>
#include <stdexcept>
#include <string>

namespace jelvar {

namespace {

int checked_bit(int bit)
{
    if (bit != 0 && bit != 1)
        throw std::runtime_error("decode: bit value " + std::to_string(bit) + " is not 0 or 1");
    return bit;
}

std::size_t cycles_of(const BankBits& bank, const char* name)
{
    const std::size_t cycles = bank[0].size();
    for (const auto& slicer : bank)
        if (slicer.size() != cycles)
            throw std::runtime_error(std::string("decode: bank ") + name +
                                     " slicers hold different cycle counts");
    return cycles;
}

int bank_symbol(const BankBits& bank, std::size_t cycle, int q)
{
    return thermometer_decode(bank[0][cycle][q], bank[1][cycle][q], bank[2][cycle][q]);
}

}  // namespace

int thermometer_decode(int lower, int middle, int upper)
{
    return checked_bit(lower) + checked_bit(middle) + checked_bit(upper);
}

int symbol_level(int symbol)
{
    if (symbol < 0 || symbol > 3)
        throw std::runtime_error("symbol_level: symbol " + std::to_string(symbol) + " outside 0..3");
    return 2 * symbol - 3;
}

int level_symbol(int level)
{
    if (level != -3 && level != -1 && level != 1 && level != 3)
        throw std::runtime_error("level_symbol: level " + std::to_string(level) +
                                 " is not a PAM4 level");
    return (level + 3) / 2;
}

std::vector<int> interleave(const BankBits& bank_a, const BankBits& bank_b, BankOrder order,
                            int word_phase)
{
    if (word_phase < 0 || word_phase > 3)
        throw std::runtime_error("interleave: word phase " + std::to_string(word_phase) +
                                 " outside 0..3");
    const std::size_t cycles = cycles_of(bank_a, "A");
    if (cycles_of(bank_b, "B") != cycles)
        throw std::runtime_error("interleave: banks A and B hold different cycle counts");

    const BankBits& first = order == BankOrder::a_first ? bank_a : bank_b;
    const BankBits& second = order == BankOrder::a_first ? bank_b : bank_a;
    std::vector<int> levels;
    levels.reserve(8 * cycles);
    for (std::size_t n = 0; n < cycles; ++n)
        for (int j = 0; j < 4; ++j) {
            const int q = (word_phase + j) % 4;
            levels.push_back(symbol_level(bank_symbol(first, n, q)));
            levels.push_back(symbol_level(bank_symbol(second, n, q)));
        }
    return levels;
}

Comparison compare_pattern(const BankBits& bank_a, const BankBits& bank_b,
                           const std::vector<int>& pattern)
{
    if (pattern.empty())
        throw std::runtime_error("compare_pattern: empty pattern");
    for (int level : pattern)
        level_symbol(level);
    const std::size_t n = pattern.size();

    Comparison best;
    bool found = false;
    for (BankOrder order : {BankOrder::a_first, BankOrder::b_first})
        for (int word_phase = 0; word_phase < 4; ++word_phase) {
            const auto levels = interleave(bank_a, bank_b, order, word_phase);
            if (levels.size() < 127)
                throw std::runtime_error("compare_pattern: " + std::to_string(levels.size()) +
                                         " decoded symbols, fewer than 127");
            for (std::size_t latency = 0; latency < n; ++latency) {
                std::size_t errors = 0;
                for (std::size_t i = 0; i < levels.size(); ++i)
                    errors += levels[i] != pattern[(i + latency) % n];
                if (!found || errors < best.symbol_errors) {
                    best = Comparison{Alignment{order, word_phase, latency}, errors, levels.size()};
                    found = true;
                }
            }
        }
    return best;
}

std::pair<BankBits, BankBits> bank_bits(const std::vector<Wave>& words, const Wave& pha0,
                                        const Wave& phb0, double threshold,
                                        const WordWindow& window)
{
    if (words.size() != 24)
        throw std::runtime_error("bank_bits: " + std::to_string(words.size()) +
                                 " word waves, not 24");
    const auto b_edges = crossings(phb0, threshold, Edge::rising);
    BankBits bank_a, bank_b;
    const auto read = [&](BankBits& bits, std::size_t first, double at) {
        for (std::size_t k = 0; k < 3; ++k) {
            std::array<int, 4> q{};
            for (std::size_t j = 0; j < 4; ++j)
                q[j] = value_at(words[first + 4 * k + j], at) > threshold ? 1 : 0;
            bits[k].push_back(q);
        }
    };
    for (double a_edge : crossings(pha0, threshold, Edge::rising)) {
        const auto b_edge = std::upper_bound(b_edges.begin(), b_edges.end(), a_edge);
        if (a_edge < window.start || b_edge == b_edges.end() ||
            *b_edge + 0.5 * window.word_period > window.stop - 10e-12)
            continue;
        read(bank_a, 0, a_edge + 0.5 * window.word_period);
        read(bank_b, 12, *b_edge + 0.5 * window.word_period);
    }
    if (bank_a[0].empty())
        throw std::runtime_error("bank_bits: no word read in the window");
    return {bank_a, bank_b};
}

}  // namespace jelvar
