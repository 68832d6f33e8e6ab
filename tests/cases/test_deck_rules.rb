# Tests of decks/rules.rb, what the slice and array decks share. Run as
#   klayout -b -r tests/cases/test_deck_rules.rb

require "minitest"
require "stringio"
require "tmpdir"

ROOT = File.expand_path("../..", File.dirname(File.expand_path(__FILE__)))
load File.join(ROOT, "decks", "rules.rb")
DeckRules.deck = "probe"

class DeckRulesTest < Minitest::Test
  # the exit status and what the block printed on both streams
  def leaving
    out, err = $stdout, $stderr
    $stdout, $stderr = StringIO::new, StringIO::new
    status = begin
      yield
      nil
    rescue SystemExit => leave
      leave.status
    end
    [status, $stdout.string, $stderr.string]
  ensure
    $stdout, $stderr = out, err
  end

  def test_a_rule_that_raises_stops_the_deck_with_status_2
    results = {}
    status, _, error = leaving { DeckRules.run(results, "broken") { |_| raise ArgumentError, "no such layer" } }
    assert_equal(2, status)
    assert_includes(error, "probe: the rule broken could not run: ArgumentError: no such layer")
    refute(results.key?("broken"))
  end

  def test_a_rule_that_stops_keeps_its_status
    status, _, error = leaving { DeckRules.run({}, "stopping") { |_| DeckRules.stop("a missing input") } }
    assert_equal(2, status)
    assert_equal("probe: a missing input\n", error)
  end

  def test_a_rule_keeps_its_violations
    results = {}
    DeckRules.run(results, "two") { |found| found << ["one", nil] << ["two", RBA::Box::new(0, 0, 5, 5)] }
    assert_equal(["one", "two"], results["two"].collect(&:first))
  end

  def test_every_rule_passing_prints_pass_and_leaves_no_status
    results = { "outline" => [], "rails" => [] }
    status, out, _ = leaving { DeckRules.finish(results, {}, "", "in.gds", "CELL", 0.001) }
    assert_nil(status)
    assert_equal("probe CELL outline: PASS (0)\nprobe CELL rails: PASS (0)\nprobe CELL: PASS (2 rules)\n", out)
  end

  def test_one_failing_rule_in_either_place_exits_3
    [{ "outline" => [["wrong", nil]], "rails" => [] }, { "outline" => [], "rails" => [["wrong", nil]] }].each do |results|
      status, out, _ = leaving { DeckRules.finish(results, {}, "", "in.gds", "CELL", 0.001) }
      assert_equal(3, status)
      assert_includes(out, ": FAIL (1)\n  wrong\n")
      assert(out.end_with?("probe CELL: FAIL (1 of 2 rules)\n"), out)
    end
  end

  def test_the_report_holds_a_category_for_each_rule_and_an_item_for_each_violation
    Dir.mktmpdir do |folder|
      path = File.join(folder, "report.lyrdb")
      results = { "outline" => [], "rails" => [["gap", RBA::Box::new(0, 0, 10, 20)], ["label", nil]] }
      descriptions = { "outline" => "the outline", "rails" => "the rails" }
      status, _, _ = leaving { DeckRules.finish(results, descriptions, path, "in.gds", "CELL", 0.001) }
      assert_equal(3, status)
      rdb = RBA::ReportDatabase::new("read")
      rdb.load(path)
      names = []
      rdb.each_category { |category| names << [category.name, category.num_items] }
      assert_equal([["outline", 0], ["rails", 2]], names)
    end
  end

  def test_a_report_that_cannot_be_written_stops_the_deck
    status, _, error = leaving do
      DeckRules.finish({ "outline" => [] }, { "outline" => "x" }, "/proc/absent/report.lyrdb", "in.gds", "CELL", 0.001)
    end
    assert_equal(2, status)
    assert_includes(error, "the report /proc/absent/report.lyrdb cannot be written")
  end

  def test_a_stale_report_is_deleted_first
    Dir.mktmpdir do |folder|
      path = File.join(folder, "old.lyrdb")
      File.write(path, "stale")
      DeckRules.clear(path)
      refute(File.exist?(path))
      DeckRules.clear(path)
      DeckRules.clear("")
    end
  end

  def test_a_missing_garbled_or_foreign_layout_stops_the_deck
    Dir.mktmpdir do |folder|
      status, _, error = leaving { DeckRules.layout(File.join(folder, "absent.gds"), "CELL") }
      assert_equal([2, true], [status, error.include?("no file")])
      garbled = File.join(folder, "garbled.gds")
      File.write(garbled, "no layout\n")
      status, _, error = leaving { DeckRules.layout(garbled, "CELL") }
      assert_equal([2, true], [status, error.include?("does not read as a layout")])
      layout = RBA::Layout::new
      layout.dbu = 0.005
      layout.create_cell("CELL")
      coarse = File.join(folder, "coarse.gds")
      layout.write(coarse)
      status, _, error = leaving { DeckRules.layout(coarse, "OTHER") }
      assert_equal([2, true], [status, error.include?("holds no cell OTHER")])
      status, _, error = leaving { DeckRules.layout(coarse, "CELL") }
      assert_equal([2, true], [status, error.include?("a database unit of 0.005 um")])
    end
  end
end

exit(Minitest.run(["--seed", "1"]) ? 0 : 1)
