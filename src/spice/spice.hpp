#pragma once

#include <map>
#include <string>
#include <vector>

namespace probearc::spice {

// DECK TEMPLATES
// Fields are written {{name}}. A field left unfilled, a given field that the
// template does not use, or a malformed field throws.
std::string render(const std::string& template_text,
                   const std::map<std::string, std::string>& fields,
                   const std::string& template_label);
std::string read_template(const std::string& path);
// A value as a deck writes it: nine significant figures, so an echoed
// stimulus can be compared with the request to 1e-3.
std::string deck_number(double value);

// SESSIONS
struct Point {                                // one stimulus inside a session
  std::string tag;                            // unique inside the deck, [A-Za-z0-9_]+
  std::map<std::string, double> expected;     // log holds `probearc <tag> echo_<name> = v`
  double tolerance = 1e-3;                    // relative, or 1e-15 absolute for a request of 0
  std::vector<std::string> results;           // each printed as `probearc <tag> <name> = <number>`
};

struct Deck {
  std::string name;                           // file stem, [A-Za-z0-9_.-]+
  std::string text;                           // whole deck, control section included
  std::vector<Point> points;
  std::vector<std::string> reads;             // further files the session reads
};

struct PointResult {
  std::string tag;
  bool ok = false;
  std::map<std::string, double> values;       // empty unless ok
  std::string error;                          // first reason, naming deck and log
};

struct DeckResult {
  std::string name, deck_path, log_path;      // paths empty when from_cache
  bool from_cache = false;
  std::vector<PointResult> points;            // same order as Deck::points
};

struct Setup {
  std::string pdk_root;                       // empty: $PDK_ROOT, which must be set
  std::string pdk = "ihp-sg13g2";
  std::string run_root;                       // worker k runs in run_root/worker<k>/
  std::string cache_dir;                      // empty disables the cache
  int workers = 1;
  std::string ngspice = "ngspice";
  std::vector<std::string> spiceinit_extra;   // appended to the run folder's .spiceinit
  std::map<std::string, std::string> folder_files;   // name -> text, written beside every deck
};

// MODEL SECTIONS
// The lines between `.lib NAME` and `.endl NAME` of a corner file, for a copy
// that a deck includes instead of `.lib FILE NAME`. Throws when the section is
// missing, unclosed or defined twice.
std::string library_section(const std::string& library_path, const std::string& section);

// LOG CHECK
struct LogResult {
  std::vector<PointResult> points;
};

LogResult parse_log(const std::string& log_text, const std::vector<Point>& points,
                    const std::string& deck_path, const std::string& log_path);

// CACHE
// SHA-256 hex of every byte the session reads. Relative names in the deck
// resolve against deck_folder first (run_root/worker0 when empty), then the
// kit's models folder and the stdcell SPICE folder.
std::string cache_key(const Setup& setup, const Deck& deck, const std::string& spiceinit_text,
                      const std::string& deck_folder = "");

// WORKER POOL
class Runner {
 public:
  explicit Runner(Setup setup);

  DeckResult run(const Deck& deck, int worker = 0);
  std::vector<DeckResult> run_all(const std::vector<Deck>& decks);  // one thread per worker
  const Setup& setup() const;

  std::string spiceinit_text() const;         // kit .spiceinit plus the extra lines
  // Writes the worker's .spiceinit and folder files; returns the folder
  std::string prepare_folder(int worker) const;
  const std::string& executable() const { return executable_; }

 private:
  Setup setup_;
  std::string spiceinit_;
  std::string executable_;
};

// INTERACTIVE SESSIONS
// One ngspice in pipe mode that keeps its circuit and models loaded while
// the caller sends commands, for searches whose next step depends on the
// last result. Everything ngspice writes goes to the session's log.
class Session {
 public:
  Session(const Runner& runner, const Deck& deck, int worker, int reply_seconds = 600);
  ~Session();
  Session(const Session&) = delete;
  Session& operator=(const Session&) = delete;

  // Sends the commands and returns what ngspice wrote until it finished
  // them. Throws when ngspice exits, gives no reply within reply_seconds, or
  // writes an error line.
  std::string ask(const std::string& commands);
  const std::string& deck_path() const { return deck_path_; }
  const std::string& log_path() const { return log_path_; }

 private:
  std::string read_until(const std::string& marker);
  void stop();

  int child_ = -1, input_ = -1, output_ = -1;
  int reply_seconds_;
  long asked_ = 0;
  std::string deck_path_, log_path_, pending_;
};

// Error lines of an ngspice reply, empty when there are none
std::string error_lines(const std::string& text);

}  // namespace probearc::spice
