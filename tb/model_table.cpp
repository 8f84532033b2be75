#include "model_table.h"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace {

const char *const kSlicerNames[kSlicers] = {"even", "odd", "error"};
const char *const kLimitNames[] = {"cal", "lms", "wait_idle", "wait_resume", "loop", "polls"};

struct Line {
    const std::string &path;
    int number;
    std::vector<std::string> words;

    [[noreturn]] void fail(const std::string &message) const {
        throw TableError(path + ":" + std::to_string(number) + ": " + message);
    }

    void count(size_t wanted) const {
        if (words.size() < wanted)
            fail("'" + words[0] + "' needs " + std::to_string(wanted - 1) + " values, has " +
                 std::to_string(words.size() - 1));
        if (words.size() > wanted)
            fail("'" + words[0] + "' takes " + std::to_string(wanted - 1) + " values, has " +
                 std::to_string(words.size() - 1));
    }

    double number_at(size_t index) const {
        const std::string &word = words.at(index);
        char *end = nullptr;
        errno = 0;
        double value = std::strtod(word.c_str(), &end);
        if (word.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            fail("'" + word + "' is not a number");
        return value;
    }

    uint64_t integer_at(size_t index, uint64_t low, uint64_t high) const {
        const std::string &word = words.at(index);
        char *end = nullptr;
        errno = 0;
        if (word.empty() || word[0] == '-' || word[0] == '+')
            fail("'" + word + "' is not a whole number");
        unsigned long long value = std::strtoull(word.c_str(), &end, 0);
        if (*end != '\0' || errno == ERANGE)
            fail("'" + word + "' is not a whole number");
        if (value < low || value > high)
            fail("'" + word + "' lies outside " + std::to_string(low) + ".." + std::to_string(high));
        return value;
    }

    int slicer_at(size_t index) const {
        for (int slicer = 0; slicer < kSlicers; ++slicer)
            if (words.at(index) == kSlicerNames[slicer])
                return slicer;
        fail("'" + words.at(index) + "' is not a slicer (even, odd, error)");
    }

    std::vector<double> numbers_from(size_t first) const {
        std::vector<double> values;
        for (size_t index = first; index < words.size(); ++index)
            values.push_back(number_at(index));
        return values;
    }
};

bool is_name(const std::string &word) {
    if (word.empty() || !(std::isalpha((unsigned char)word[0]) || word[0] == '_'))
        return false;
    for (char c : word)
        if (!(std::isalnum((unsigned char)c) || c == '_'))
            return false;
    return true;
}

}  // namespace

const char *slicer_name(int slicer) { return kSlicerNames[slicer]; }

ModelTable read_table(const std::string &path) {
    std::ifstream file(path);
    if (!file)
        throw TableError(path + ": cannot be read");

    ModelTable table;
    std::set<std::string> seen;
    std::vector<std::vector<double>> raw_victim(kBoostCodes), raw_aggressor[2];
    raw_aggressor[0].resize(kBoostCodes);
    raw_aggressor[1].resize(kBoostCodes);
    std::vector<int> victim_line(kBoostCodes, 0), aggressor_line[2];
    aggressor_line[0].assign(kBoostCodes, 0);
    aggressor_line[1].assign(kBoostCodes, 0);

    std::string text;
    int number = 0;
    while (std::getline(file, text)) {
        ++number;
        size_t hash = text.find('#');
        if (hash != std::string::npos)
            text.erase(hash);
        std::istringstream stream(text);
        Line line{path, number, {}};
        for (std::string word; stream >> word;)
            line.words.push_back(word);
        if (line.words.empty())
            continue;
        const std::string &key = line.words[0];

        // A record keyed by code or slicer may appear once for each; the rest once.
        std::string once = key;
        if (key == "victim" || key == "aggressor1" || key == "aggressor2" || key == "aggressor_seed" ||
            key == "trim" || key == "offset" || key == "limits") {
            if (line.words.size() < 2)
                line.fail("'" + key + "' needs more values");
            once += " " + line.words[1];
        }
        if (key != "expect" && !seen.insert(once).second)
            line.fail("'" + once + "' is given twice");

        // TABLE
        if (key == "corner") {
            line.count(2);
            if (!is_name(line.words[1]))
                line.fail("'" + line.words[1] + "' is not a corner name");
            table.corner = line.words[1];
        } else if (key == "ui") {
            line.count(2);
            table.ui = line.number_at(1);
            if (std::fabs(table.ui * 12e9 - 1.0) > 1e-3)
                line.fail("the harness runs at 12 Gb/s, so ui must be 8.3333e-11 s");
        } else if (key == "cursors_before") {
            line.count(2);
            table.before = (int)line.integer_at(1, 0, 16);
        } else if (key == "cursors_after") {
            line.count(2);
            table.after = (int)line.integer_at(1, 1, 200);
        } else if (key == "victim" || key == "aggressor1" || key == "aggressor2") {
            int code = (int)line.integer_at(1, 0, kBoostCodes - 1);
            std::vector<double> values = line.numbers_from(2);
            if (values.empty())
                line.fail("'" + key + "' has no cursors");
            if (key == "victim") {
                raw_victim[code] = values;
                victim_line[code] = number;
            } else {
                int which = key == "aggressor1" ? 0 : 1;
                raw_aggressor[which][code] = values;
                aggressor_line[which][code] = number;
            }
        } else if (key == "aggressor_seed") {
            line.count(3);
            int which = (int)line.integer_at(1, 1, 2) - 1;
            table.aggressor_seed[which] = (unsigned)line.integer_at(2, 1, 0x7F);
        } else if (key == "victim_seed") {
            line.count(2);
            table.victim_seed = (unsigned)line.integer_at(1, 1, 0x7F);
        } else if (key == "tap" || key == "level") {
            line.count(1 + kCodes6);
            double *values = key == "tap" ? table.tap : table.level;
            for (int code = 0; code < kCodes6; ++code) {
                values[code] = line.number_at(1 + code);
                if (code > 0 && values[code] <= values[code - 1])
                    line.fail("'" + key + "' must increase with the code (code " + std::to_string(code) + ")");
            }
        } else if (key == "trim") {
            line.count(2 + kTrimSteps);
            int slicer = line.slicer_at(1);
            for (int index = 0; index < kTrimSteps; ++index) {
                table.trim[slicer][index] = line.number_at(2 + index);
                if (index > 0 && table.trim[slicer][index] >= table.trim[slicer][index - 1])
                    line.fail("'trim' must decrease with the signed trim (s = " + std::to_string(index - kTrimRange) +
                              ")");
            }
        } else if (key == "offset") {
            line.count(2 + kBoostCodes);
            int slicer = line.slicer_at(1);
            for (int code = 0; code < kBoostCodes; ++code)
                table.offset[slicer][code] = line.number_at(2 + code);
        } else if (key == "noise_mv") {
            line.count(2);
            table.noise_mv = line.number_at(1);
            if (table.noise_mv < 0.0 || table.noise_mv > 100.0)
                line.fail("noise_mv must lie within 0..100 mV");
        } else if (key == "cal_leak") {
            line.count(2);
            table.cal_leak = line.number_at(1);
            if (table.cal_leak < 0.0 || table.cal_leak > 1.0)
                line.fail("cal_leak must lie within 0..1");
        } else if (key == "tap_settled") {
            line.count(2);
            table.tap_settled = line.number_at(1);
            if (table.tap_settled <= 0.0 || table.tap_settled > 1.0)
                line.fail("tap_settled must lie above 0 and at most 1");
        } else if (key == "decision_latency_ui" || key == "code_latency_ui") {
            line.count(2);
            double value = line.number_at(1);
            if (value < 0.0 || value > 256.0)
                line.fail(key + " must lie within 0..256 UI");
            (key == "decision_latency_ui" ? table.decision_latency_ui : table.code_latency_ui) = value;

        // CASE
        } else if (key == "seed") {
            line.count(2);
            table.seed = line.integer_at(1, 0, UINT64_MAX);
            table.has_seed = true;
        } else if (key == "partner_idle_delay") {
            line.count(2);
            table.partner_idle_delay = line.integer_at(1, 0, 100000000);
        } else if (key == "partner_resume_delay") {
            line.count(2);
            table.partner_resume_delay = line.integer_at(1, 0, 100000000);
        } else if (key == "limits") {
            line.count(3);
            bool known = false;
            for (const char *name : kLimitNames)
                known = known || line.words[1] == name;
            if (!known)
                line.fail("unknown limit '" + line.words[1] + "' (cal, lms, wait_idle, wait_resume, loop, polls)");
            table.limits[line.words[1]] = (uint32_t)line.integer_at(2, 0, UINT32_MAX);
        } else if (key == "poke") {
            line.count(4);
            table.has_poke = true;
            table.poke_poll = line.integer_at(1, 1, 100000000);
            table.poke_address = (uint32_t)line.integer_at(2, 0, 0xFC);
            if (table.poke_address % 4 != 0)
                line.fail("the poke address must be a register's, a multiple of 4");
            table.poke_value = (uint32_t)line.integer_at(3, 0, UINT32_MAX);
        } else if (key == "expect") {
            line.count(4);
            if (!is_name(line.words[1]))
                line.fail("'" + line.words[1] + "' is not a figure name");
            Expect expect{line.words[1], line.number_at(2), line.number_at(3)};
            if (expect.low > expect.high)
                line.fail("expect " + expect.name + ": the low bound lies above the high one");
            table.expects.push_back(expect);
        } else {
            line.fail("unknown key '" + key + "'");
        }
    }
    if (number == 0)
        throw TableError(path + ": empty file");

    // COMPLETENESS
    auto need = [&](const std::string &what) {
        if (!seen.count(what))
            throw TableError(path + ": no '" + what + "' line");
    };
    for (const char *key : {"corner", "ui", "cursors_before", "cursors_after", "victim_seed", "tap", "level",
                            "noise_mv", "cal_leak", "tap_settled", "decision_latency_ui", "code_latency_ui"})
        need(key);
    need("aggressor_seed 1");
    need("aggressor_seed 2");
    for (int slicer = 0; slicer < kSlicers; ++slicer) {
        need(std::string("trim ") + kSlicerNames[slicer]);
        need(std::string("offset ") + kSlicerNames[slicer]);
    }
    size_t cursors = (size_t)(table.before + table.after + 1);
    for (int code = 0; code < kBoostCodes; ++code) {
        std::string name = std::to_string(code);
        need("victim " + name);
        need("aggressor1 " + name);
        need("aggressor2 " + name);
        auto check = [&](const std::vector<double> &values, int at, const char *key) {
            if (values.size() != cursors)
                throw TableError(path + ":" + std::to_string(at) + ": '" + key + " " + name + "' has " +
                                 std::to_string(values.size()) + " cursors, expected " + std::to_string(cursors));
        };
        check(raw_victim[code], victim_line[code], "victim");
        check(raw_aggressor[0][code], aggressor_line[0][code], "aggressor1");
        check(raw_aggressor[1][code], aggressor_line[1][code], "aggressor2");
        table.victim[code] = raw_victim[code];
        table.aggressor[0][code] = raw_aggressor[0][code];
        table.aggressor[1][code] = raw_aggressor[1][code];
    }
    return table;
}
