// Modulator record

#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <vector>

#include "Vmash2.h"
#include "verilated.h"

int main(int argc, char **argv) {
  if (argc != 6) {
    std::fprintf(stderr, "usage: mash2_record INTEGER FRACTION_HEX DITHER CYCLES OUTPUT\n");
    return 2;
  }
  const unsigned integer = std::strtoul(argv[1], nullptr, 10);
  const unsigned long fraction = std::strtoul(argv[2], nullptr, 16);
  const unsigned dither = std::strtoul(argv[3], nullptr, 10);
  const long cycles = std::strtol(argv[4], nullptr, 10);
  if (integer > 15 || fraction >= (1ul << 24) || dither > 1 || cycles <= 0) {
    std::fprintf(stderr, "mash2_record: argument out of range\n");
    return 2;
  }

  VerilatedContext context;
  Vmash2 modulator(&context);
  modulator.integer_part = integer;
  modulator.fraction = fraction;
  modulator.dither_en = dither;

  // Hold reset over two reference cycles, then release it with the clock low
  modulator.ref_clk = 0;
  modulator.rst_n = 0;
  modulator.eval();
  for (int edge = 0; edge < 2; edge++) {
    modulator.ref_clk = 1;
    modulator.eval();
    modulator.ref_clk = 0;
    modulator.eval();
  }
  modulator.rst_n = 1;
  modulator.eval();

  // Take each divide value just after its rising edge and the word just after the falling edge
  std::vector<int8_t> record(2 * cycles);
  for (long cycle = 0; cycle < cycles; cycle++) {
    modulator.ref_clk = 1;
    modulator.eval();
    record[2 * cycle] = static_cast<int8_t>(modulator.divide);
    modulator.ref_clk = 0;
    modulator.eval();
    const int word = modulator.qnc & 0x1f;
    record[2 * cycle + 1] = static_cast<int8_t>(word >= 16 ? word - 32 : word);
  }
  modulator.final();

  // Write the divide value and the word of each cycle, one byte each
  std::FILE *output = std::fopen(argv[5], "wb");
  if (output == nullptr || std::fwrite(record.data(), 1, record.size(), output) != record.size() ||
      std::fclose(output) != 0) {
    std::fprintf(stderr, "mash2_record: cannot write %s\n", argv[5]);
    return 1;
  }
  return 0;
}
