// =============================================================================
// testbench.cpp   Verilator testbench of the front-end model
// =============================================================================

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iterator>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "Vkrabalunfront.h"
#include "verilated.h"

namespace {

std::map<std::string, double> parameters;
std::set<std::string>         asked;

[[noreturn]] void fail(const std::string& message) {
  std::fprintf(stderr, "error: %s\n", message.c_str());
  std::exit(1);
}

// -----------------------------------------------------------------------------
// Files
// -----------------------------------------------------------------------------

void read_parameters(const std::string& path) {
  std::ifstream file(path);
  if (!file) fail(path + " cannot be read");

  std::string line;
  for (int number = 1; std::getline(file, line); ++number) {
    std::istringstream words(line);
    std::string name, equals, value, rest;
    if (!(words >> name)) continue;
    const std::string where = path + " line " + std::to_string(number);
    if (!(words >> equals >> value) || equals != "=" || (words >> rest))
      fail(where + ": '" + line + "' is not 'name = value'");

    char* end = nullptr;
    errno = 0;
    const double number_value = std::strtod(value.c_str(), &end);
    if (*end != '\0' || errno != 0 || !std::isfinite(number_value))
      fail(where + ": '" + value + "' is not a finite number");
    if (!parameters.emplace(name, number_value).second) fail(where + ": " + name + " is given twice");
  }
}

// Stimulus records are (reset, band, code, emf) and response records (outp, outn),
// as doubles in the machine's byte order.
std::vector<double> read_records(const std::string& path, size_t width) {
  std::ifstream file(path, std::ios::binary);
  if (!file) fail(path + " cannot be read");
  const std::string bytes((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
  const size_t record = width * sizeof(double);
  if (bytes.empty() || bytes.size() % record != 0)
    fail(path + " does not hold whole records of " + std::to_string(width) + " doubles");

  std::vector<double> values(bytes.size() / sizeof(double));
  std::copy(bytes.begin(), bytes.end(), reinterpret_cast<char*>(values.data()));
  return values;
}

}  // namespace

// -----------------------------------------------------------------------------
// Parameter store
// -----------------------------------------------------------------------------

extern "C" double model_parameter(const char* name) {
  const auto found = parameters.find(name);
  if (found == parameters.end()) fail(std::string("the parameter file lacks ") + name);
  asked.insert(name);
  return found->second;
}

// -----------------------------------------------------------------------------
// Run
// -----------------------------------------------------------------------------

int main(int argc, char** argv) {
  if (argc != 4) fail("usage: model_run PARAMETERS STIMULUS RESPONSE");
  read_parameters(argv[1]);
  const std::vector<double> stimulus = read_records(argv[2], 4);
  const size_t samples = stimulus.size() / 4;
  if (stimulus[0] != 1.0) fail("the stimulus must begin with reset asserted");

  VerilatedContext context;
  Vkrabalunfront model(&context);
  std::vector<double> response;
  response.reserve(2 * samples);

  model.clk = 0;
  model.eval();
  for (size_t n = 0; n < samples; ++n) {
    const double* record = &stimulus[4 * n];
    const double reset = record[0], band = record[1], code = record[2], emf = record[3];
    if ((reset != 0.0 && reset != 1.0) || (band != 0.0 && band != 1.0) ||
        !(code == 0.0 || code == 1.0 || code == 2.0 || code == 3.0) || !std::isfinite(emf))
      fail("stimulus record " + std::to_string(n) + " is not (0 or 1, band 0 or 1, code 0 to 3, finite emf)");

    model.reset = reset != 0.0;
    model.band  = band != 0.0;
    model.code0 = static_cast<int>(code) & 1;
    model.code1 = static_cast<int>(code) >> 1;
    model.emf   = emf;
    model.clk   = 1;
    model.eval();
    response.push_back(model.outp);
    response.push_back(model.outn);
    model.clk = 0;
    model.eval();
  }
  model.final();

  // a name that the model never asked for is a misspelling in the file
  for (const auto& entry : parameters)
    if (!asked.count(entry.first)) fail("the model does not use parameter " + entry.first);

  std::ofstream file(argv[3], std::ios::binary);
  file.write(reinterpret_cast<const char*>(response.data()),
             static_cast<std::streamsize>(response.size() * sizeof(double)));
  if (!file) fail(std::string(argv[3]) + " cannot be written");
  return 0;
}
