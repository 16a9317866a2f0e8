// Writes the lane's channel subcircuit and its |S21| table, and optionally the transmitter PWL files.

#include "jelvar/channel.hpp"
#include "jelvar/prbs.hpp"
#include "jelvar/pwl.hpp"

#include <cstdio>
#include <cstdlib>
#include <exception>
#include <filesystem>
#include <iostream>
#include <string>

namespace {

void usage() {
    std::cerr << "usage: channel_gen NETLIST FOLDER [--pwl START_NS REPEAT]\n"
                 "  NETLIST  subcircuit tb_channel to write (bench/channel.sp)\n"
                 "  FOLDER   build folder for channel_s21.csv (and tx_p.inc, tx_n.inc)\n"
                 "  --pwl    also write the PRBS7 PAM4 transmitter, idle until START_NS, REPEAT times\n";
}

[[noreturn]] void fail(int line, const std::string& what) {
    throw std::runtime_error(std::string(__FILE__) + ":" + std::to_string(line) + ": " + what);
}

double number(const std::string& text, const std::string& what) {
    std::size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size()) fail(__LINE__, what + " is not a number: " + text);
    return value;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc != 3 && argc != 6) {
            usage();
            return 2;
        }
        const std::string netlist = argv[1];
        const std::filesystem::path folder = argv[2];
        const bool pwl = argc == 6;
        jelvar::TxSpec spec;
        if (pwl) {
            if (std::string(argv[3]) != "--pwl") {
                usage();
                return 2;
            }
            spec.start = number(argv[4], "START_NS") * 1e-9;
            const double repeat = number(argv[5], "REPEAT");
            if (!(repeat >= 1.0 && repeat <= 1e6) || repeat != static_cast<int>(repeat))
                fail(__LINE__, "REPEAT must be a whole number from 1, got " + std::string(argv[5]));
            spec.repeat = static_cast<int>(repeat);
        }
        std::filesystem::create_directories(folder);

        const jelvar::ChannelPlan plan;
        const jelvar::Channel channel = jelvar::fit_channel(plan);
        jelvar::write_channel_netlist(channel, netlist, "channel_gen (model/app/channel_gen.cpp)");
        jelvar::write_s21_csv(channel, (folder / "channel_s21.csv").string(), 32e9, 0.05e9);
        if (pwl)
            jelvar::write_tx_pwl(jelvar::prbs7_pam4(), spec, (folder / "tx_p.inc").string(),
                                 (folder / "tx_n.inc").string());

        // loss table
        std::printf("%-14s %8s %16s %10s\n", "frequency_ghz", "loss_db", "return_loss_db", "target_db");
        for (double f : {1e9, 2e9, 4e9, 8e9, 16e9})
            std::printf("%-14.0f %8.3f %16.2f %10.3f\n", f * 1e-9, jelvar::loss_db(channel, f),
                        jelvar::return_loss_db(channel, f), jelvar::target_loss_db(plan, f));

        const jelvar::ReturnLoss worst = jelvar::worst_return_loss(channel, 8e9, 10e6);
        std::printf("worst return loss to 8 GHz: %.2f dB at %.2f GHz\n", worst.db, worst.frequency * 1e-9);
        std::printf("dc resistance per side: %.3f ohm\n", jelvar::dc_resistance(channel));
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "channel_gen: " << error.what() << "\n";
        return 1;
    }
}
