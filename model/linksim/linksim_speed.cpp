// Symbols per CPU second of the link, alone and with the Verilator model of the logic
#include <cmath>
#include <ctime>
#include <exception>
#include <iostream>

#include "jelvar/bench.hpp"
#include "jelvar/linksim.hpp"
#include "jelvar/phase.hpp"
#include "jelvar/prbs.hpp"
#include "logic_link.hpp"

using namespace jelvar;

namespace {

constexpr int cycles = 250000;  // 2 million symbols, 125 us

double cpu_now()
{
    return double(std::clock()) / CLOCKS_PER_SEC;
}

}  // namespace

int main()
{
    try {
        LinkConfig config;
        config.timing = {62.5e-12, 15e-12 / 0.8, 32};
        config.response = reference_chain();
        config.compression = linear_compression(1.0);
        const auto eyes = link_eye(config.response, config.compression, prbs7_pam4(),
                                   config.volts_per_level, config.timing);
        config.phase_index = pick_phase(eye_min_mv(eyes)).index;
        config.offset_mv = {12.0, -18.0, 25.0, -9.0, 15.0, -22.0};
        const LatchTable latch = closed_form_latch(1e-3, 1e-3);

        // link alone, codes at the level means
        LinkSim alone(config, latch);
        std::array<int, 6> codes{};
        const auto& means = eyes[config.phase_index].mean_mv;
        for (int s = 0; s < 6; ++s) {
            const double target = 0.5 * (means[s % 3] + means[s % 3 + 1]) - config.offset_mv[s];
            codes[s] = int(std::lround(target / 300.0 * dac_full_scale_code));
        }
        alone.set_codes(codes);
        double start = cpu_now();
        for (int n = 0; n < cycles; ++n)
            alone.cycle();
        const double alone_s = cpu_now() - start;

        // with the logic, from reset through training and on
        LogicLink link(config, latch);
        link.reset();
        start = cpu_now();
        for (int n = 0; n < cycles; ++n)
            link.cycle();
        const double logic_s = cpu_now() - start;

        std::cout << figure("symbols", double(link.link().symbols())) << "\n"
                  << figure("link_symbols_per_cpu_s", double(alone.symbols()) / alone_s) << "\n"
                  << figure("symbols_per_cpu_s", double(link.link().symbols()) / logic_s) << "\n"
                  << figure("train_status", link.status()) << "\n"
                  << figure("cpu_s", cpu_seconds()) << "\n";
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "linksim_speed: " << error.what() << "\n";
        return 1;
    }
}
