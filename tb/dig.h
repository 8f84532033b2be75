#ifndef DIG_H
#define DIG_H

#include <cstdint>
#include <memory>

#include "Vwurrel_dig.h"
#include "verilated.h"

// OUTPUTS JUST BEFORE A RISING EDGE OF CLK_WORD
struct WordEdge {
    uint32_t word = 0;
    uint8_t word_err = 0;
    uint32_t prdata = 0;
    bool pready = false;
};

// wurrel_dig under Verilator, stepped one clk_1g5 period at a time.
class Dig {
public:
    Dig();
    ~Dig();

    Vwurrel_dig &top() { return *top_; }

    // One period with d and err on the inputs, rising edge first. True when clk_word rose,
    // with the outputs from just before that edge in edge().
    bool period(uint8_t d, uint8_t err);

    // rst_ni low for `low` periods, then high for `high`, with quiet data inputs.
    void reset(int low, int high);

    const WordEdge &edge() const { return edge_; }
    uint64_t periods() const { return periods_; }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vwurrel_dig> top_;
    WordEdge edge_;
    uint64_t periods_ = 0;
};

#endif
