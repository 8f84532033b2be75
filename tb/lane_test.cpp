#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "lane.h"
#include "model_table.h"

namespace {

int failures = 0;

void check(bool good, const std::string &what) {
    if (!good) {
        std::fprintf(stderr, "lane_test: FAIL: %s\n", what.c_str());
        ++failures;
    }
}

// TABLE TEXT
struct Spec {
    std::vector<double> victim = std::vector<double>(45, 0.0);   // h[-4] .. h[40]
    double tap_step = 0.002;
    double level_step = 0.003;
    double trim_step = 0.005;
    double offset[3] = {0.0, 0.0, 0.0};
    double sigma = 0.0;   // V
    double leak = 0.0;
    double settled = 1.0;
    std::string extra;
};

std::string row(int count, const std::function<double(int)> &value) {
    std::ostringstream text;
    text.precision(9);
    for (int index = 0; index < count; ++index)
        text << " " << value(index);
    return text.str();
}

std::string table_text(const Spec &spec) {
    std::ostringstream text;
    text << "corner tt\nui 8.3333e-11\ncursors_before 4\ncursors_after 40\n";
    for (int code = 0; code < 16; ++code) {
        text << "victim " << code << row(45, [&](int k) { return spec.victim[k]; }) << "\n";
        text << "aggressor1 " << code << row(45, [](int) { return 0.0; }) << "\n";
        text << "aggressor2 " << code << row(45, [](int) { return 0.0; }) << "\n";
    }
    text << "aggressor_seed 1 0x35\naggressor_seed 2 0x4B\nvictim_seed 0x7F\n";
    text << "tap" << row(64, [&](int t) { return spec.tap_step * t; }) << "\n";
    text << "level" << row(64, [&](int l) { return spec.level_step * l; }) << "\n";
    for (const char *slicer : {"even", "odd", "error"})
        text << "trim " << slicer << row(kTrimSteps, [&](int i) { return -spec.trim_step * (i - kTrimRange); }) << "\n";
    const char *names[3] = {"even", "odd", "error"};
    for (int slicer = 0; slicer < 3; ++slicer)
        text << "offset " << names[slicer] << row(16, [&](int) { return spec.offset[slicer]; }) << "\n";
    text << "noise_mv " << spec.sigma * 1e3 << "\ncal_leak " << spec.leak << "\ntap_settled " << spec.settled
         << "\ndecision_latency_ui 6.4\ncode_latency_ui 32\n" << spec.extra;
    return text.str();
}

std::string folder;

ModelTable load(const std::string &text, const std::string &name = "table") {
    std::string path = folder + "/" + name + ".table";
    std::ofstream(path) << text;
    return read_table(path);
}

bool rejects(const std::string &text, const std::string &name) {
    try {
        load(text, name);
    } catch (const TableError &) {
        return true;
    }
    return false;
}

std::vector<int> decisions(Lane &lane, const Codes &codes, int captures, std::vector<int> *errors = nullptr) {
    std::vector<int> bits;
    for (int capture = 0; capture < captures; ++capture) {
        Capture result = lane.capture(codes);
        for (int position = 0; position < 8; ++position)
            bits.push_back((result.d >> position) & 1);
        if (errors)
            errors->push_back(result.err);
    }
    return bits;
}

std::vector<int> prbs(unsigned state, int count) {
    Prbs7 generator(state);
    std::vector<int> bits;
    for (int index = 0; index < count; ++index)
        bits.push_back(generator.next());
    return bits;
}

}  // namespace

int main(int argc, char **argv) {
    folder = argc > 1 ? argv[1] : ".";

    // PRBS-7 against model/measure.py
    std::string expected = "000000100000110000101000";
    std::string got;
    for (int bit : prbs(0x7F, 24))
        got += char('0' + bit);
    check(got == expected, "PRBS-7 from 0x7F gives " + got + ", not " + expected);

    // DECISIONS FOLLOW THE VICTIM, BY SIGN AND BY CURSOR
    Codes codes;
    {
        Spec spec;
        spec.victim[4] = 0.1;
        ModelTable table = load(table_text(spec));
        Lane lane(table, 1);
        std::vector<int> bits = decisions(lane, codes, 64);
        check(bits == prbs(0x7F, 512), "decisions with h0 > 0 differ from the victim's bits");

        spec.victim[4] = -0.1;
        ModelTable inverted = load(table_text(spec));
        Lane other(inverted, 1);
        bits = decisions(other, codes, 64);
        std::vector<int> flipped = prbs(0x7F, 512);
        for (int &bit : flipped)
            bit ^= 1;
        check(bits == flipped, "decisions with h0 < 0 are not the inverted bits");

        spec.victim[4] = 0.0;
        spec.victim[3] = 0.1;   // h[-1]: bit n sees bit n + 1
        ModelTable early = load(table_text(spec));
        Lane third(early, 1);
        bits = decisions(third, codes, 64);
        std::vector<int> ahead = prbs(0x7F, 513);
        check(std::vector<int>(ahead.begin() + 1, ahead.end()) == bits, "h[-1] does not act on the next bit");
    }

    // TAP AND LEVEL
    {
        Spec spec;
        spec.victim[4] = 0.1;
        spec.victim[5] = 0.06;
        spec.tap_step = 0.006;
        ModelTable table = load(table_text(spec));
        std::vector<int> bits = prbs(0x7F, 4096);

        codes.level = 33;   // 99 mV
        codes.tap = 10;     // 60 mV, cancels h1
        Lane lane(table, 1);
        std::vector<int> errors;
        decisions(lane, codes, 512, &errors);
        int wrong = 0;
        for (int capture = 1; capture < 512; ++capture)
            wrong += errors[capture] != bits[8 * capture];
        check(wrong == 0, "with h1 cancelled, err is not the bit on d[0] (" + std::to_string(wrong) + " differ)");

        codes.tap = 0;
        codes.level = 40;   // 120 mV: only 0.1 + 0.06 lies above
        Lane open(table, 1);
        errors.clear();
        decisions(open, codes, 512, &errors);
        wrong = 0;
        for (int capture = 1; capture < 512; ++capture)
            wrong += errors[capture] != (bits[8 * capture] & bits[8 * capture - 1]);
        check(wrong == 0, "with the tap off, err does not follow h1 of d(n-1) (" + std::to_string(wrong) + " differ)");

        // Three quarters settled, the tap of 60 mV leaves 15 mV on d(n-1) and puts 15 mV on d(n-3),
        // so a one lies at 70, 100 or 130 mV. Against levels of 99, 120 and 150 mV that pins the
        // split between 10 and 25 mV, which a swap of d(n-1) and d(n-3) (45 mV) misses.
        spec.settled = 0.75;
        ModelTable settling_table = load(table_text(spec), "settling");
        codes.tap = 10;
        for (int level : {33, 40, 50}) {
            codes.level = level;
            Lane settling(settling_table, 1);
            errors.clear();
            decisions(settling, codes, 512, &errors);
            wrong = 0;
            for (int capture = 1; capture < 512; ++capture) {
                int n = 8 * capture;
                bool low = bits[n - 1] == 0 && bits[n - 3] == 1;
                bool high = bits[n - 1] == 1 && bits[n - 3] == 0;
                int expected = bits[n] && (level == 33 ? !low : level == 40 ? high : false);
                wrong += errors[capture] != expected;
            }
            check(wrong == 0, "a tap settled to 0.75 does not split between d(n-1) and d(n-3) at level " +
                                  std::to_string(level) + " (" + std::to_string(wrong) + " differ)");
        }
        codes = Codes();
    }

    // TRIM DIRECTION UNDER CAL
    {
        Spec spec;
        spec.victim[4] = 0.1;
        spec.offset[0] = 0.02;
        ModelTable table = load(table_text(spec));
        codes.cal = true;
        for (int trim : {3, 5}) {
            codes.trim[0] = trim;
            Lane lane(table, 1);
            std::vector<int> bits = decisions(lane, codes, 16);
            int even = 0, odd = 0;
            for (size_t index = 0; index < bits.size(); index += 2) {
                even += bits[index];
                odd += bits[index + 1];
            }
            int wanted = trim == 3 ? 64 : 0;
            check(even == wanted && odd == 0, "20 mV offset, trim " + std::to_string(trim) + " of 5 mV: " +
                                                  std::to_string(even) + " even ones, expected " +
                                                  std::to_string(wanted));
        }
        codes = Codes();
    }

    // CAL LEAK
    {
        Spec spec;
        spec.victim[4] = 0.1;
        spec.leak = 0.1;
        spec.offset[0] = spec.offset[1] = -0.005;   // only the leak of 10 mV crosses it
        ModelTable table = load(table_text(spec));
        codes.cal = true;
        Lane lane(table, 1);
        check(decisions(lane, codes, 64) == prbs(0x7F, 512), "a 10% leak of 100 mV does not reach the slicers");
        codes = Codes();
    }

    // LINK PARTNER
    {
        Spec spec;
        spec.victim[4] = 0.1;
        spec.offset[0] = 0.001;
        spec.offset[1] = -0.001;
        spec.extra = "partner_idle_delay 100\npartner_resume_delay 300\n";
        ModelTable table = load(table_text(spec));
        Lane lane(table, 1);
        codes.idle_request = true;
        std::vector<int> bits = decisions(lane, codes, 80);
        codes.idle_request = false;
        std::vector<int> later = decisions(lane, codes, 80);
        std::vector<int> sent = prbs(0x7F, 100);
        check(std::vector<int>(bits.begin(), bits.begin() + 100) == sent, "the partner fell idle before 100 UI");
        bool quiet = true;
        for (size_t n = 100; n < bits.size(); ++n)
            quiet = quiet && bits[n] == (n % 2 == 0 ? 1 : 0);
        for (size_t n = 0; n < 300; ++n)
            quiet = quiet && later[n] == (n % 2 == 0 ? 1 : 0);
        check(quiet, "the idle partner still sends, or resumed before 300 UI");
        std::vector<int> resumed = prbs(0x7F, 1280);
        check(std::vector<int>(later.begin() + 300, later.end()) ==
                  std::vector<int>(resumed.begin() + 940, resumed.end()),
              "the partner did not resume its free-running pattern 300 UI after the release");
        codes = Codes();
    }

    // NOISE SIGMA
    {
        Spec spec;
        spec.sigma = 0.01;
        spec.offset[0] = spec.offset[1] = 0.01;
        ModelTable table = load(table_text(spec));
        Lane lane(table, 7);
        std::vector<int> bits = decisions(lane, codes, 10000);
        double share = 0.0;
        for (int bit : bits)
            share += bit;
        share /= bits.size();
        check(std::fabs(share - 0.8413) < 0.01, "10 mV offset in 10 mV of noise gives " + std::to_string(share) +
                                                     " ones, expected 0.841");
    }

    // BAD TABLES
    {
        Spec spec;
        std::string good = table_text(spec);
        check(!rejects(good, "good"), "a good table is refused");
        check(rejects(good + "gain 3\n", "unknown"), "an unknown key is accepted");
        check(rejects(good + "seed 12x\n", "garbled"), "a garbled number is accepted");
        std::string text = good;
        text.replace(text.find("noise_mv 0"), 10, "noise_mv abc");
        check(rejects(text, "word"), "a word in place of a number is accepted");
        text = good;
        size_t end = text.find('\n', text.find("\ntap ") + 1);
        size_t last = text.rfind(' ', end);
        text.erase(last, end - last);
        check(rejects(text, "short"), "a short tap line is accepted");
        text = good;
        size_t victim = text.find("victim 7 ");
        text.erase(victim, text.find('\n', victim) - victim + 1);
        check(rejects(text, "missing"), "a missing victim code is accepted");
        check(rejects(good + "noise_mv 1\n", "twice"), "a key given twice is accepted");
        for (const char *field : {"noise_mv", "cal_leak", "tap_settled", "decision_latency_ui", "code_latency_ui"}) {
            text = good;
            size_t at = text.find(std::string("\n") + field + " ");
            text.erase(at + 1, text.find('\n', at + 1) - at);
            check(rejects(text, std::string("without_") + field), std::string("a table without ") + field + " is accepted");
        }
        check(rejects(good + "poke 10 0x02 1\n", "poke"), "a poke at an address off the word grid is accepted");
        check(rejects(good + "expect converged 1\n", "expect"), "an expect line with one bound is accepted");
        check(rejects(good + "limits loops 3\n", "limits"), "an unknown limit is accepted");
        try {
            read_table(folder + "/no_such.table");
            check(false, "a missing file is accepted");
        } catch (const TableError &) {
        }
    }

    if (failures)
        return 1;
    std::printf("lane_test: all checks passed\n");
    return 0;
}
