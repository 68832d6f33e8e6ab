# What slice_qa.drc and array.drc share: stopping when a deck cannot run, running one rule, and the
# report and summary lines of the rules. The decks load this file, so it holds no DSL.
#
# KLayout ends a script with status 0 after the DSL's own error(), so every failure leaves through
# stop (status 2) or finish (status 3).

module DeckRules
  # the deck's name, for its messages
  def self.deck=(name)
    @deck = name
  end

  def self.stop(message)
    $stderr.puts("#{@deck}: #{message}")
    exit(2)
  end

  # a stale report must not outlive a run that cannot finish, so it goes before any input is read
  def self.clear(report_path)
    File.delete(report_path) if !report_path.empty? && File.exist?(report_path)
  rescue SystemCallError => error
    stop("the old report #{report_path} cannot be deleted: #{error.message}")
  end

  # the rule's violations, each [words, RBA::Region or RBA::Box or nil]; an exception in the rule
  # stops the deck, because a rule that could not run must not read as a pass
  def self.run(results, name)
    found = []
    begin
      yield found
    rescue SystemExit
      raise
    rescue Exception => error
      stop("the rule #{name} could not run: #{error.class}: #{error.message.lines.first.to_s.strip}")
    end
    results[name] = found
  end

  # the report with one category for each rule, then the summary lines, then the exit
  def self.finish(results, descriptions, report_path, input, cell, dbu)
    unless report_path.empty?
      rdb = RBA::ReportDatabase::new(@deck)
      rdb.original_file = input
      rdb.top_cell_name = cell
      rdb_cell = rdb.create_cell(cell)
      results.each do |name, violations|
        category = rdb.create_category(name)
        category.description = descriptions.fetch(name)
        violations.each do |words, where|
          item = rdb.create_item(rdb_cell.rdb_id, category.rdb_id)
          item.add_value(words)
          next unless where
          (where.is_a?(RBA::Region) ? where : RBA::Region::new(where)).each do |polygon|
            item.add_value(RBA::RdbItemValue::new(polygon.to_dtype(dbu)))
          end
        end
      end
      begin
        rdb.save(report_path)
      rescue => error
        stop("the report #{report_path} cannot be written: #{error.message.lines.first.strip}")
      end
    end
    results.each do |name, violations|
      puts("#{@deck} #{cell} #{name}: #{violations.empty? ? 'PASS' : 'FAIL'} (#{violations.size})")
      violations.each { |words, _| puts("  #{words}") }
    end
    failed = results.count { |_, violations| !violations.empty? }
    if failed == 0
      puts("#{@deck} #{cell}: PASS (#{results.size} rules)")
    else
      puts("#{@deck} #{cell}: FAIL (#{failed} of #{results.size} rules)")
      exit(3)
    end
  end

  # the layout at path, with its cell, in a database unit of 1 nm
  def self.layout(path, cell)
    File.file?(path) || stop("no file #{path}")
    File.readable?(path) || stop("#{path} cannot be read")
    layout = RBA::Layout::new
    begin
      layout.read(path)
    rescue => error
      stop("#{path} does not read as a layout: #{error.message.lines.first.strip}")
    end
    layout.has_cell?(cell) || stop("#{path} holds no cell #{cell}")
    (layout.dbu - 0.001).abs < 1e-9 || stop("#{path} has a database unit of #{layout.dbu} um, not 0.001 um")
    layout
  end

  def self.um(value)
    format("%.3f", value / 1000.0)
  end

  def self.region_of(boxes)
    boxes.inject(RBA::Region::new) { |all, one| all + RBA::Region::new(one) }.merged
  end

  # the polygons of one layer of the cell and its subcells, without texts
  def self.shapes_of(layout, cell, index)
    iterator = layout.cell(cell).begin_shapes_rec(index)
    iterator.shape_flags = RBA::Shapes::SAll - RBA::Shapes::STexts
    RBA::Region::new(iterator)
  end

  # the kit's rule file: $PDK_ROOT's unless the deck was given one
  def self.kit_rules_path(given)
    return given.to_s unless given.to_s.empty?
    root = ENV["PDK_ROOT"].to_s.empty? ? "/opt/pdk" : ENV["PDK_ROOT"]
    File.join(root, "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
  end

  # the kit's rule values of the keys, and its manufacturing grid as "grid", in nm
  def self.kit_rules(path, keys)
    File.file?(path) || stop("no file #{path}")
    File.readable?(path) || stop("#{path} cannot be read")
    begin
      require "json"
      rules = JSON.parse(File.read(path)).fetch("drc_rules")
    rescue KeyError, JSON::ParserError, SystemCallError => error
      stop("#{path} does not read as the kit's rule values: #{error.message.lines.first.strip}")
    end
    rules.is_a?(Hash) || stop("#{path} does not read as the kit's rule values: drc_rules is no table")
    (["grid"] + keys).to_h do |key|
      value = rules[key]
      value.is_a?(Numeric) && value > 0 || stop("#{path} gives no rule value #{key}")
      nanometres = (value * 1000).round
      (value * 1000 - nanometres).abs < 1e-6 || stop("#{path} gives #{key} = #{value} um, no whole number of nanometres")
      [key, nanometres]
    end
  end
end
