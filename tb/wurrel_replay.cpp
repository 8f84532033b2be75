#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "dig.h"

namespace {

constexpr int kResetCycles = 16;
constexpr int kFlushCycles = 12;   // three words past the last capture

struct Capture {
    uint8_t d;
    uint8_t err;
};

[[noreturn]] void fail(const std::string &message) {
    std::fprintf(stderr, "wurrel_replay: %s\n", message.c_str());
    std::exit(2);
}

// One capture a line: d7..d0 as eight binary digits, then err.
std::vector<Capture> read_captures(const std::string &path) {
    std::ifstream file(path);
    if (!file)
        fail(path + ": cannot be read");
    std::vector<Capture> captures;
    std::string text;
    int number = 0;
    while (std::getline(file, text)) {
        ++number;
        size_t hash = text.find('#');
        if (hash != std::string::npos)
            text.erase(hash);
        std::istringstream stream(text);
        std::vector<std::string> words;
        for (std::string word; stream >> word;)
            words.push_back(word);
        if (words.empty())
            continue;
        std::string where = path + ":" + std::to_string(number) + ": ";
        if (words.size() != 2)
            fail(where + "expected 'd7..d0 err', found " + std::to_string(words.size()) + " fields");
        if (words[0].size() != 8 || words[0].find_first_not_of("01") != std::string::npos)
            fail(where + "'" + words[0] + "' is not eight binary digits");
        if (words[1] != "0" && words[1] != "1")
            fail(where + "err '" + words[1] + "' is not 0 or 1");
        Capture capture{0, (uint8_t)(words[1] == "1")};
        for (int bit = 0; bit < 8; ++bit)
            capture.d |= (uint8_t)((words[0][7 - bit] == '1') << bit);
        captures.push_back(capture);
    }
    if (captures.empty())
        fail(path + ": no captures");
    return captures;
}

}  // namespace

int main(int argc, char **argv) {
    std::string captures_path, words_path;
    for (int index = 1; index < argc; ++index) {
        std::string option = argv[index];
        if (index + 1 >= argc)
            fail("option '" + option + "' needs a value");
        std::string value = argv[++index];
        if (option == "--captures")
            captures_path = value;
        else if (option == "--words")
            words_path = value;
        else
            fail("unknown option '" + option + "'; usage: wurrel_replay --captures FILE --words FILE");
    }
    if (captures_path.empty() || words_path.empty())
        fail("usage: wurrel_replay --captures FILE --words FILE");
    std::vector<Capture> captures = read_captures(captures_path);

    FILE *out = std::fopen(words_path.c_str(), "w");
    if (!out)
        fail("cannot write " + words_path);

    // Words are taken just before each clk_word edge, from the first edge after the first
    // capture. The first word can hold up to three captures from before the replay.
    Dig dig;
    bool recording = false;
    long words = 0;
    auto period = [&](const Capture &capture) {
        if (!dig.period(capture.d, capture.err) || !recording)
            return;
        const WordEdge &edge = dig.edge();
        for (int bit = 31; bit >= 0; --bit)
            std::fputc('0' + ((edge.word >> bit) & 1), out);
        std::fputc(' ', out);
        for (int bit = 3; bit >= 0; --bit)
            std::fputc('0' + ((edge.word_err >> bit) & 1), out);
        std::fputc('\n', out);
        ++words;
    };

    // RESET
    dig.reset(kResetCycles, kResetCycles);

    // REPLAY
    for (size_t index = 0; index < captures.size(); ++index) {
        period(captures[index]);
        recording = true;
    }
    Capture quiet{0, 0};
    for (int count = 0; count < kFlushCycles; ++count)
        period(quiet);

    if (std::fclose(out) != 0)
        fail("writing " + words_path + " failed");
    std::fprintf(stderr, "wurrel_replay: %zu captures, %ld words\n", captures.size(), words);
    return 0;
}
